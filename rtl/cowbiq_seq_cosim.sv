// Test-mode sequencer with one input and one output vector, for ngspice's d_cosim.
`timescale 1ns/1ps

module cowbiq_seq_cosim (
  input  logic [4:0] in,   // CLK, RSTN, TEST, CMPHI, CMPLO
  output logic [5:0] out   // TMODE, INJEN, INJNEG, QSEL, TDONE, TPASS
);

  cowbiq_seq seq (
    .CLK   (in[4]),
    .RSTN  (in[3]),
    .TEST  (in[2]),
    .CMPHI (in[1]),
    .CMPLO (in[0]),
    .TMODE (out[5]),
    .INJEN (out[4]),
    .INJNEG(out[3]),
    .QSEL  (out[2]),
    .TDONE (out[1]),
    .TPASS (out[0])
  );

endmodule
