`timescale 1ns/1ps

module jactap_model #(
    parameter real HP_DRIVER_GAIN = 2.1,
    parameter real HP_DRIVER_EXPANSION = 0.5,
    parameter real HP_DRIVER_ONSET = 0.26,
    parameter real HP_DRIVER_SATURATION = 0.76,
    parameter real HP_DRIVER_SMOOTHNESS = 2.6,
    parameter real HP_CELL_GAIN = 2.6,
    parameter real HP_CELL_EXPANSION = 4.3,
    parameter real HP_CELL_ONSET = 0.9,
    parameter real HP_CELL_SATURATION = 1.9,
    parameter real HP_CELL_SMOOTHNESS = 1.5,
    parameter real LP_DRIVER_GAIN = 2.0,
    parameter real LP_DRIVER_EXPANSION = 0.5,
    parameter real LP_DRIVER_ONSET = 0.3,
    parameter real LP_DRIVER_SATURATION = 0.8,
    parameter real LP_DRIVER_SMOOTHNESS = 2.0,
    parameter real LP_CELL_GAIN = 2.0,
    parameter real LP_CELL_EXPANSION = 1.0,
    parameter real LP_CELL_ONSET = 0.5,
    parameter real LP_CELL_SATURATION = 1.2,
    parameter real LP_CELL_SMOOTHNESS = 2.0,
    parameter real LOAD_OHM = 50.0,
    parameter real SOURCE_OHM = 25.0
) (
    input  logic mode,
    input  real  pin_dbm,
    output real  vgate,
    output real  pout_dbm
);

    // g(x) = gain (1 + expansion u) / (1 + u), u = (x / onset)^2
    function automatic real expanded_gain(input real x, input real gain, input real expansion,
                                          input real onset);
        real u;
        u = (x / onset) * (x / onset);
        return gain * (1.0 + expansion * u) / (1.0 + u);
    endfunction

    // y = v / (1 + (v / saturation)^(2 smoothness))^(1 / (2 smoothness))
    function automatic real rapp(input real v, input real saturation, input real smoothness);
        return v / $pow(1.0 + $pow(v / saturation, 2.0 * smoothness), 1.0 / (2.0 * smoothness));
    endfunction

    // y = rapp(g(x) x)
    function automatic real am_am(input real x, input real gain, input real expansion, input real onset,
                                  input real saturation, input real smoothness);
        return rapp(expanded_gain(x, gain, expansion, onset) * x, saturation, smoothness);
    endfunction

    // open-circuit amplitude a side, sqrt(4 R P), behind SOURCE_OHM a side
    function automatic real source_amplitude(input real dbm);
        return $sqrt(4.0 * SOURCE_OHM * 1.0e-3 * $pow(10.0, dbm / 10.0));
    endfunction

    // output power of a differential amplitude across LOAD_OHM, v^2 / 2R
    function automatic real power_dbm(input real v);
        return 10.0 * $log10(v * v / (2.0 * LOAD_OHM) / 1.0e-3);
    endfunction

    real vsource, vout;

    always @* begin
        vsource = source_amplitude(pin_dbm);
        if (mode) begin
            vgate = am_am(vsource, HP_DRIVER_GAIN, HP_DRIVER_EXPANSION, HP_DRIVER_ONSET,
                          HP_DRIVER_SATURATION, HP_DRIVER_SMOOTHNESS);
            vout = am_am(vgate, HP_CELL_GAIN, HP_CELL_EXPANSION, HP_CELL_ONSET,
                         HP_CELL_SATURATION, HP_CELL_SMOOTHNESS);
        end else begin
            vgate = am_am(vsource, LP_DRIVER_GAIN, LP_DRIVER_EXPANSION, LP_DRIVER_ONSET,
                          LP_DRIVER_SATURATION, LP_DRIVER_SMOOTHNESS);
            vout = am_am(vgate, LP_CELL_GAIN, LP_CELL_EXPANSION, LP_CELL_ONSET,
                         LP_CELL_SATURATION, LP_CELL_SMOOTHNESS);
        end
        pout_dbm = power_dbm(vout);
    end

endmodule
