description: Test input for the sizing optimiser, a ratioed inverter whose low level depends on its widths
topology: toy-ratio
inputs: [A]
outputs: [Y]
function:
  Y: ~A
