`timescale 1ns/1ps

// ngspice d_cosim connects the leftmost instance node to the most significant bit
module cal_ctrl_cosim (
  input  logic [3:0]  in,
  output logic [25:0] out
);

  cal_ctrl core (
    .clk      (in[3]),
    .en       (in[2]),
    .mode     (in[1]),
    .cmp      (in[0]),
    .ready    (out[25]),
    .err      (out[24]),
    .hp_on    (out[23]),
    .hp_off   (out[22]),
    .lp_on    (out[21]),
    .lp_off   (out[20]),
    .hold_hp  (out[19]),
    .hold_lp  (out[18]),
    .sense_on (out[17]),
    .strobe   (out[16]),
    .half_hp  (out[15]),
    .code_hp  (out[14:9]),
    .half_lp  (out[8]),
    .code_lp  (out[7:2]),
    .bypass_hp (out[1]),
    .bypass_lp (out[0])
  );

endmodule
