`timescale 1ns/1ps

module jactap_model_tb;

    `include "jactap_model_params.svh"

    real pin_dbm, vgate, pout_dbm;
    integer handle, step;
    string path;

    jactap_model #(
        .DRIVER_GAIN(DRIVER_GAIN), .DRIVER_EXPANSION(DRIVER_EXPANSION),
        .DRIVER_SATURATION(DRIVER_SATURATION), .DRIVER_SMOOTHNESS(DRIVER_SMOOTHNESS),
        .CELL_GAIN(CELL_GAIN), .CELL_EXPANSION(CELL_EXPANSION),
        .CELL_SATURATION(CELL_SATURATION), .CELL_SMOOTHNESS(CELL_SMOOTHNESS)
    ) dut (
        .pin_dbm(pin_dbm), .vgate(vgate), .pout_dbm(pout_dbm)
    );

    // -12 to +10 dBm available in 0.25 dB steps
    initial begin
        if (!$value$plusargs("out=%s", path))
            path = "model_ramp.txt";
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
        $finish;
    end

endmodule
