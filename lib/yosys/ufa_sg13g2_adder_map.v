// ufa_sg13g2 adder map for OpenROAD-flow-scripts: ADDER_MAP_FILE.
//
// ORFS's synth.tcl runs `extract_fa`, then `techmap -map $ADDER_MAP_FILE`, then a plain
// `techmap`. This file maps every bit of yosys's `$fa` cell (ports A, B, C in; X carry,
// Y sum out) onto our full adder ufa_fa_cmos28_1 (A, B, CI in; CO carry, S sum out).
//
// Why ufa_fa_cmos28_1: the choice follows reports/bench.md. There it is the fastest of the
// passing adders with static, buffered outputs (28T mirror adder with output inverters):
// 331 ps typ / 525 ps slow at 10 fF. ufa_fa_16t_1 is faster at 10 fF (309 ps typ) and has a
// lower PDP with drivers, but its outputs are transmission gates driven from its inputs,
// which is a poor fit for a netlist of unknown loads and fanout. To pick another adder,
// change the cell name below: all our full adders have the same pins (A, B, CI, CO, S).
//
// A bit with a constant input is a half adder. The kit (sg13g2_stdcell) has no half-adder
// cell and a full adder with a tied input wastes its area, so such bits are left as plain
// logic (AND/XOR for a constant 0, OR/XNOR for a constant 1) for abc to map onto kit gates.
//
// Written for this project (ufabench, `make datasheets` does not regenerate it).

(* techmap_celltype = "$fa" *)
module _ufa_tech_fa (A, B, C, X, Y);
  parameter WIDTH = 1;
  (* force_downto *)
  input [WIDTH-1:0] A, B, C;
  (* force_downto *)
  output [WIDTH-1:0] X, Y;

  parameter _TECHMAP_CONSTVAL_A_ = WIDTH'bx;
  parameter _TECHMAP_CONSTVAL_B_ = WIDTH'bx;
  parameter _TECHMAP_CONSTVAL_C_ = WIDTH'bx;

  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : bit_
      // the two non-constant inputs of a bit with one constant input
      if (_TECHMAP_CONSTVAL_C_[i] === 1'b0 || _TECHMAP_CONSTVAL_C_[i] === 1'b1) begin : c_const
        if (_TECHMAP_CONSTVAL_C_[i] === 1'b0) begin : zero
          assign X[i] = A[i] & B[i];
          assign Y[i] = A[i] ^ B[i];
        end else begin : one
          assign X[i] = A[i] | B[i];
          assign Y[i] = ~(A[i] ^ B[i]);
        end
      end else if (_TECHMAP_CONSTVAL_B_[i] === 1'b0 || _TECHMAP_CONSTVAL_B_[i] === 1'b1) begin : b_const
        if (_TECHMAP_CONSTVAL_B_[i] === 1'b0) begin : zero
          assign X[i] = A[i] & C[i];
          assign Y[i] = A[i] ^ C[i];
        end else begin : one
          assign X[i] = A[i] | C[i];
          assign Y[i] = ~(A[i] ^ C[i]);
        end
      end else if (_TECHMAP_CONSTVAL_A_[i] === 1'b0 || _TECHMAP_CONSTVAL_A_[i] === 1'b1) begin : a_const
        if (_TECHMAP_CONSTVAL_A_[i] === 1'b0) begin : zero
          assign X[i] = B[i] & C[i];
          assign Y[i] = B[i] ^ C[i];
        end else begin : one
          assign X[i] = B[i] | C[i];
          assign Y[i] = ~(B[i] ^ C[i]);
        end
      end else begin : full
        ufa_fa_cmos28_1 fulladder (
          .A(A[i]), .B(B[i]), .CI(C[i]),
          .CO(X[i]), .S(Y[i])
        );
      end
    end
  endgenerate
endmodule
