`timescale 1ns/1ps

// ngspice d_cosim connects the leftmost instance node to the most significant bit
module cal_ctrl_cosim (
  input  logic [3:0]  in,
  output logic [23:0] out
);

  cal_ctrl core (
    .clk      (in[3]),
    .en       (in[2]),
    .mode     (in[1]),
    .cmp      (in[0]),
    .ready    (out[23]),
    .err      (out[22]),
    .hp_on    (out[21]),
    .hp_off   (out[20]),
    .lp_on    (out[19]),
    .lp_off   (out[18]),
    .hold_hp  (out[17]),
    .hold_lp  (out[16]),
    .sense_on (out[15]),
    .strobe   (out[14]),
    .half_hp  (out[13]),
    .code_hp  (out[12:7]),
    .half_lp  (out[6]),
    .code_lp  (out[5:0])
  );

endmodule
