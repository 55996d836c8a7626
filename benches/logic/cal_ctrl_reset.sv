`timescale 1ns/1ps

module cal_ctrl_reset;

  localparam real PERIOD = 500.0;

  logic clk;
  logic mode;
  logic cmp;
  logic en_edge;
  logic en_level = 1'b0;

  wire [25:0] outputs_edge, outputs_level;
  logic [25:0] unknown = 26'd0;
  int checks = 0;

  // one copy sees EN fall from X, the other has EN low from time zero and needs a clock edge
  cal_ctrl edge_reset (
    .clk(clk), .en(en_edge), .mode(mode), .cmp(cmp),
    .ready(outputs_edge[23]), .err(outputs_edge[22]),
    .hp_on(outputs_edge[21]), .hp_off(outputs_edge[20]),
    .lp_on(outputs_edge[19]), .lp_off(outputs_edge[18]),
    .hold_hp(outputs_edge[17]), .hold_lp(outputs_edge[16]),
    .sense_on(outputs_edge[15]), .strobe(outputs_edge[14]),
    .half_hp(outputs_edge[13]), .code_hp(outputs_edge[12:7]),
    .half_lp(outputs_edge[6]), .code_lp(outputs_edge[5:0]),
    .bypass_hp(outputs_edge[25]), .bypass_lp(outputs_edge[24])
  );

  cal_ctrl level_reset (
    .clk(clk), .en(en_level), .mode(mode), .cmp(cmp),
    .ready(outputs_level[23]), .err(outputs_level[22]),
    .hp_on(outputs_level[21]), .hp_off(outputs_level[20]),
    .lp_on(outputs_level[19]), .lp_off(outputs_level[18]),
    .hold_hp(outputs_level[17]), .hold_lp(outputs_level[16]),
    .sense_on(outputs_level[15]), .strobe(outputs_level[14]),
    .half_hp(outputs_level[13]), .code_hp(outputs_level[12:7]),
    .half_lp(outputs_level[6]), .code_lp(outputs_level[5:0]),
    .bypass_hp(outputs_level[25]), .bypass_lp(outputs_level[24])
  );

  task automatic inspect(input logic [25:0] value, input string where);
    logic [25:0] bad;
    for (int i = 0; i < 26; i++)
      bad[i] = $isunknown(value[i]);
    checks++;
    if (bad != 0)
      $display("  unknown outputs %b at %0.3f us (%s)", bad, $realtime / 1000.0, where);
    unknown |= bad;
  endtask

  task automatic clock_edges(input int count);
    repeat (count) begin
      #(PERIOD / 2.0) clk = 1'b1;
      #(PERIOD / 2.0) clk = 1'b0;
    end
  endtask

  task automatic inspect_edges(input int count, input string where);
    repeat (count) begin
      #(PERIOD / 2.0) clk = 1'b1;
      #1 inspect(outputs_edge, where);
      inspect(outputs_level, where);
      #(PERIOD / 2.0 - 1.0) clk = 1'b0;
    end
  endtask

  initial begin
    int count;

    // power-up, every input unknown except EN
    #5 en_edge = 1'b0;
    #5 inspect(outputs_edge, "EN low from X, no clock");
    #90 clk = 1'b0;
    inspect_edges(4, "EN low, clock running, MODE and CMP unknown");

    // EN low after a partial calibration
    mode = 1'b1;
    cmp  = 1'b0;
    #100 en_edge = 1'b1;
    en_level = 1'b1;
    for (int i = 0; i < 20; i++) begin
      cmp = i[1];
      clock_edges(1);
    end
    #100 en_edge = 1'b0;
    en_level = 1'b0;
    #1 inspect(outputs_edge, "EN low during calibration");
    inspect(outputs_level, "EN low during calibration");
    mode = 1'bx;
    cmp  = 1'bx;
    inspect_edges(6, "EN low, clock running, after calibration");

    // EN low after READY
    mode = 1'b0;
    cmp  = 1'b1;
    #100 en_edge = 1'b1;
    en_level = 1'b1;
    for (int i = 0; i < 40; i++) begin
      cmp = i[2];
      clock_edges(1);
    end
    #100 en_edge = 1'b0;
    en_level = 1'b0;
    #1 inspect(outputs_edge, "EN low after ready");
    inspect(outputs_level, "EN low after ready");
    inspect_edges(6, "EN low, clock running, after ready");

    count = $countones(unknown);
    $display("%0d checks, unknown outputs %b", checks, unknown);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
