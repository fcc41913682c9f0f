// ufa_sg13g2 ripple carry for Yosys's `$lcu` (lookahead carry unit): SYNTH_OPERATIONS_ARGS =
// -extra-map <this file> in OpenROAD-flow-scripts.
//
// ORFS's default maps `$lcu` as a Kogge-Stone prefix tree; then `extract_fa` finds a full adder
// in only some bits of an adder. Here carry i is G[i] | P[i] & carry i-1, the ripple form, so
// that with P = A ^ B and G = A & B (Yosys's `$alu`) every bit is a three-input XOR and a
// majority, and `extract_fa` with ADDER_MAP_FILE makes each bit one of our full adders.
//
// Written for this project (no make target regenerates it).

(* techmap_celltype = "$lcu" *)
module _ufa_lcu_ripple (P, G, CI, CO);
  parameter WIDTH = 2;

  (* force_downto *)
  input [WIDTH-1:0] P, G;
  input CI;

  (* force_downto *)
  output [WIDTH-1:0] CO;

  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : bit_
      if (i == 0) begin : first
        assign CO[0] = G[0] | (P[0] & CI);
      end else begin : next
        assign CO[i] = G[i] | (P[i] & CO[i-1]);
      end
    end
  endgenerate
endmodule
