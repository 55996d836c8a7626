`timescale 1ns/1ps

module jactap_model #(
    parameter real DRIVER_GAIN = 1.3,
    parameter real DRIVER_EXPANSION = 0.0,
    parameter real DRIVER_SATURATION = 0.8,
    parameter real DRIVER_SMOOTHNESS = 1.3,
    parameter real CELL_GAIN = 4.0,
    parameter real CELL_EXPANSION = 0.0,
    parameter real CELL_SATURATION = 2.3,
    parameter real CELL_SMOOTHNESS = 2.5,
    parameter real LOAD_OHM = 50.0,
    parameter real SOURCE_OHM = 25.0
) (
    input  real pin_dbm,
    output real vgate,
    output real pout_dbm
);

    // rapp limiter whose small-signal gain moves as exp(expansion x^2)
    function automatic real am_am(input real x, input real gain, input real expansion,
                                  input real saturation, input real smoothness);
        real g, linear;
        g = gain * $exp(expansion * x * x);
        linear = g * x;
        return linear / $pow(1.0 + $pow(linear / saturation, 2.0 * smoothness), 1.0 / (2.0 * smoothness));
    endfunction

    real pin_w, vsource, vout;

    // source amplitude a side behind SOURCE_OHM a side, output amplitude across LOAD_OHM
    always @* begin
        pin_w = 1.0e-3 * $pow(10.0, pin_dbm / 10.0);
        vsource = $sqrt(4.0 * SOURCE_OHM * pin_w);
        vgate = am_am(vsource, DRIVER_GAIN, DRIVER_EXPANSION, DRIVER_SATURATION, DRIVER_SMOOTHNESS);
        vout = am_am(vgate, CELL_GAIN, CELL_EXPANSION, CELL_SATURATION, CELL_SMOOTHNESS);
        pout_dbm = 10.0 * $log10(vout * vout / (2.0 * LOAD_OHM) / 1.0e-3);
    end

endmodule
