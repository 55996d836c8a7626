`timescale 1ns/1ps

module jactap_model_tb;

    `include "jactap_model_params.svh"

    logic mode;
    real pin_dbm, vgate, pout_dbm;
    integer handle, step;
    string hp_path, lp_path;

    jactap_model #(
        .HP_DRIVER_GAIN(HP_DRIVER_GAIN), .HP_DRIVER_EXPANSION(HP_DRIVER_EXPANSION),
        .HP_DRIVER_ONSET(HP_DRIVER_ONSET), .HP_DRIVER_SATURATION(HP_DRIVER_SATURATION),
        .HP_DRIVER_SMOOTHNESS(HP_DRIVER_SMOOTHNESS),
        .HP_CELL_GAIN(HP_CELL_GAIN), .HP_CELL_EXPANSION(HP_CELL_EXPANSION),
        .HP_CELL_ONSET(HP_CELL_ONSET), .HP_CELL_SATURATION(HP_CELL_SATURATION),
        .HP_CELL_SMOOTHNESS(HP_CELL_SMOOTHNESS),
        .LP_DRIVER_GAIN(LP_DRIVER_GAIN), .LP_DRIVER_EXPANSION(LP_DRIVER_EXPANSION),
        .LP_DRIVER_ONSET(LP_DRIVER_ONSET), .LP_DRIVER_SATURATION(LP_DRIVER_SATURATION),
        .LP_DRIVER_SMOOTHNESS(LP_DRIVER_SMOOTHNESS),
        .LP_CELL_GAIN(LP_CELL_GAIN), .LP_CELL_EXPANSION(LP_CELL_EXPANSION),
        .LP_CELL_ONSET(LP_CELL_ONSET), .LP_CELL_SATURATION(LP_CELL_SATURATION),
        .LP_CELL_SMOOTHNESS(LP_CELL_SMOOTHNESS)
    ) dut (
        .mode(mode), .pin_dbm(pin_dbm), .vgate(vgate), .pout_dbm(pout_dbm)
    );

    // -12 to +10 dBm available in 0.25 dB steps, one file for each mode
    task automatic ramp(input logic selected, input string path);
        mode = selected;
        handle = $fopen(path, "w");
        if (handle == 0) begin
            $display("jactap_model_tb: cannot open %0s", path);
            $fatal(1);
        end
        for (step = 0; step <= 88; step = step + 1) begin
            pin_dbm = -12.0 + 0.25 * step;
            #1;
            $fdisplay(handle, "%.3f %.6f", pin_dbm, pout_dbm);
        end
        $fclose(handle);
    endtask

    initial begin
        if (!$value$plusargs("hp=%s", hp_path))
            hp_path = "model_hp_ramp.txt";
        if (!$value$plusargs("lp=%s", lp_path))
            lp_path = "model_lp_ramp.txt";
        ramp(1'b1, hp_path);
        ramp(1'b0, lp_path);
        $finish;
    end

endmodule
