`timescale 1ns/1ps

module cal_ctrl_tb;

  localparam real PERIOD     = 500.0;
  localparam int  READY_EDGE = 34;
  localparam int  HP_CYCLES  = 21;
  localparam int  LP_CYCLES  = 10;
  localparam int  STROBES    = 8;
  localparam int  EDGE_LIMIT = 40;
  localparam real IREF       = 50e-6;
  localparam real HP_STEP    = 0.035;
  localparam real LP_STEP    = 0.052;

  logic       clk = 1'b0;
  logic       en;
  logic       mode = 1'b0;
  logic       cmp = 1'b0;
  logic       ready, err, hp_on, hp_off, lp_on, lp_off;
  logic       hold_hp, hold_lp, sense_on, strobe;
  logic       half_hp, half_lp;
  logic [5:0] code_hp, code_lp;
  logic       bypass_hp, bypass_lp;

  wire [25:0] outputs = {bypass_hp, bypass_lp, ready, err, hp_on, hp_off, lp_on, lp_off, hold_hp, hold_lp,
                         sense_on, strobe, half_hp, code_hp, half_lp, code_lp};
  localparam logic [25:0] SAFE = 26'h0170000;

  cal_ctrl dut (.*);

  int    failures = 0;
  int    passed = 0;
  int    failed = 0;
  int    case_start;
  string case_name;

  // clock, held at its level while stopped
  logic clock_run = 1'b1;
  always #(PERIOD / 2.0) if (clock_run) clk = !clk;

  // analog loop model
  real iref = IREF;
  real centre_hp = 32.5, step_hp = HP_STEP;
  real centre_lp = 32.5, step_lp = LP_STEP;
  real supply = 1.0;

  function automatic real replica_current(input int code, input int half, input real centre, input real step);
    return IREF * $exp(($itor(code) + 0.5 * half - centre) * step);
  endfunction

  function automatic int ideal_code(input real centre, input real step);
    int below = 0;
    for (int code = 0; code < 64; code++)
      if (replica_current(code, 0, centre, step) < iref)
        below++;
    return (below > 0) ? below - 1 : 0;
  endfunction

  // the latch decides on the rising strobe and is reset while strobe is low
  always @(posedge strobe) begin
    real current;
    check(sense_on === 1'b1 && (hold_hp ^ hold_lp) === 1'b1, "strobe with exactly one replica enabled");
    if (hold_hp === 1'b0)
      current = supply * replica_current(code_hp, half_hp, centre_hp, step_hp);
    else if (hold_lp === 1'b0)
      current = supply * replica_current(code_lp, half_lp, centre_lp, step_lp);
    else
      current = 0.0;
    cmp <= #20 (current < iref);
  end

  always @(negedge strobe) cmp <= #5 1'b0;

  // bookkeeping
  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      if (failures <= 50)
        $display("  check failed at %0.3f us in '%s': %s", $realtime / 1000.0, case_name, what);
    end
  endtask

  task automatic begin_case(input string name);
    case_name  = name;
    case_start = failures;
  endtask

  task automatic end_case();
    if (failures == case_start) begin
      passed++;
      $display("pass  %s", case_name);
    end else begin
      failed++;
      $display("FAIL  %s (%0d checks)", case_name, failures - case_start);
    end
  endtask

  // counters from the latest rising EN
  int      edges, ready_edge;
  int      hp_cycles, lp_cycles, hp_strobes, lp_strobes;
  realtime hp_on_time, lp_on_time, code_time, phase_start;

  always @(posedge en) begin
    edges      = 0;
    ready_edge = -1;
    hp_cycles  = 0;
    lp_cycles  = 0;
    hp_strobes = 0;
    lp_strobes = 0;
  end

  always @(posedge clk) begin
    if (en === 1'b1) begin
      edges++;
      if (ready !== 1'b1) begin
        if (hp_on === 1'b1) hp_cycles++;
        if (lp_on === 1'b1) lp_cycles++;
      end
    end
  end

  realtime ready_time;
  bit      en_settled = 1'b0;

  always @(posedge en) en_settled = 1'b0;
  always @(negedge en) #1 en_settled = (en === 1'b0);

  always @(posedge ready) begin
    ready_edge = edges;
    ready_time = $realtime;
  end
  always @(posedge hp_on) hp_on_time = $realtime;
  always @(posedge lp_on) lp_on_time = $realtime;

  // a gate is released only after its slice has been awake for a cycle
  always @(negedge hp_off) begin
    phase_start = $realtime;
    if (en === 1'b1)
      check($realtime - hp_on_time > PERIOD - 1.0, "HP slice awake a cycle before its gate is released");
  end
  always @(negedge lp_off) begin
    phase_start = $realtime;
    if (en === 1'b1)
      check($realtime - lp_on_time > PERIOD - 1.0, "LP slice awake a cycle before its gate is released");
  end
  always @(negedge strobe) phase_start = $realtime;

  always @(code_hp or code_lp) begin
    code_time = $realtime;
    #1 check(strobe === 1'b0, "code unchanged while strobe is high");
  end

  // settling before each decision, in half cycles from the start of its phase
  function automatic int settle_halves(input bit lp, input int index);
    int hp_table[8] = '{7, 5, 5, 3, 3, 3, 3, 3};
    int lp_table[8] = '{3, 1, 1, 1, 1, 1, 1, 1};
    return lp ? lp_table[index] : hp_table[index];
  endfunction

  // the six bits are read with the half element off, then the final code one up and one down with it on
  task automatic check_reading(input int index, input logic [5:0] code, input logic half,
                               input logic [5:0] result, input string which);
    if (index < 6)
      check(half === 1'b0, $sformatf("%s bit %0d read with the half element off", which, 5 - index));
    else if (index == 6 && result != 6'd63)
      check(half === 1'b1 && code == result + 6'd1,
            $sformatf("%s check at code + 1 with half, saw %0d and %b", which, code, half));
    else if (index == 7 && result != 6'd0)
      check(half === 1'b1 && code == result - 6'd1,
            $sformatf("%s check at code - 1 with half, saw %0d and %b", which, code, half));
  endtask

  always @(posedge strobe) begin
    realtime since;
    since = $realtime - phase_start;
    if (hp_on === 1'b1 && hp_strobes < STROBES) begin
      check_reading(hp_strobes, code_hp, half_hp, dut.result_hp, "HP");
      check(since > settle_halves(0, hp_strobes) * PERIOD / 2.0 - 2.0,
            $sformatf("HP strobe %0d after %0.0f ns, expected %0.0f", hp_strobes + 1, since,
                      settle_halves(0, hp_strobes) * PERIOD / 2.0));
      hp_strobes++;
    end else if (lp_on === 1'b1 && lp_strobes < STROBES) begin
      check_reading(lp_strobes, code_lp, half_lp, dut.result_lp, "LP");
      check(since > settle_halves(1, lp_strobes) * PERIOD / 2.0 - 2.0,
            $sformatf("LP strobe %0d after %0.0f ns, expected %0.0f", lp_strobes + 1, since,
                      settle_halves(1, lp_strobes) * PERIOD / 2.0));
      lp_strobes++;
    end else begin
      check(1'b0, "strobe beyond the eight of a search");
    end
    check($realtime - code_time > PERIOD / 2.0 - 1.0, "code settles half a cycle before the strobe");
    check(clk === 1'b0, "strobe rises on the falling clock edge");
  end

  always @(negedge strobe) if (en === 1'b1) check(clk === 1'b1, "strobe falls on the rising clock edge");

  // sequence start after the synchroniser
  always @(posedge clk) begin
    #1;
    if (en === 1'b1 && edges == 2)
      check(outputs === SAFE, "outputs still at reset during synchronisation");
    if (en === 1'b1 && edges == 3)
      check(hp_on === 1'b1 && hp_off === 1'b1 && hold_hp === 1'b0 && sense_on === 1'b1
            && code_hp === 6'b100000 && lp_on === 1'b0, "HP slice wakes at edge 3 with its gate held");
    if (en === 1'b1 && edges == 4)
      check(hp_on === 1'b1 && hp_off === 1'b0 && code_hp === 6'b100000, "HP gate released at edge 4");
  end

  // invariants, checked at every output change
  task automatic check_invariants();
    check(!$isunknown(outputs), "no unknown output");
    check(!(hp_off === 1'b0 && lp_off === 1'b0), "never both gates released");
    check(hp_off === 1'b1 || hp_on === 1'b1, "HP gate released only with its slice on");
    check(lp_off === 1'b1 || lp_on === 1'b1, "LP gate released only with its slice on");
    check(ready === 1'b1 || !(hp_on === 1'b1 && lp_on === 1'b1), "one slice at a time before ready");
    check(hp_on === 1'b1 || (code_hp === 6'd0 && half_hp === 1'b0), "HP code reads 0 while HP is off");
    check(lp_on === 1'b1 || (code_lp === 6'd0 && half_lp === 1'b0), "LP code reads 0 while LP is off");
    check(strobe === 1'b0 || sense_on === 1'b1, "strobe only with the sense block on");
    check(bypass_hp === 1'b0 || hp_off === 1'b0, "HP feed shorted only with its gate released");
    check(bypass_lp === 1'b0 || lp_off === 1'b0, "LP feed shorted only with its gate released");
    if (ready === 1'b1)
      check(hold_hp === 1'b1 && hold_lp === 1'b1 && sense_on === 1'b0 && strobe === 1'b0,
            "replicas held and sense off after ready");
    else
      check(hold_hp === !hp_on && hold_lp === !lp_on && (half_hp === 1'b0 || hp_on === 1'b1)
            && (half_lp === 1'b0 || lp_on === 1'b1), "only the cell under calibration on before ready");
    if (err === 1'b1)
      check(ready === 1'b1 && hp_on === 1'b0 && lp_on === 1'b0 && hp_off === 1'b1 && lp_off === 1'b1,
            "both cells off with err");
    if (en === 1'b0 && en_settled)
      check(outputs === SAFE, "safe state while EN is low");
  endtask

  always @(outputs or en) #1 check_invariants();

  // stimulus helpers
  task automatic set_loop(input real hp_centre, input real lp_centre);
    centre_hp = hp_centre;
    centre_lp = lp_centre;
    step_hp   = HP_STEP;
    step_lp   = LP_STEP;
  endtask

  task automatic start(input logic mode_value);
    en = 1'b0;
    repeat (3) @(posedge clk);
    mode = mode_value;
    #100 en = 1'b1;
    #1;
  endtask

  task automatic wait_edges(input int count);
    while (edges < count) @(posedge clk);
    #1;
  endtask

  // returns 1 ns after the given edge, once the edge counter has been updated
  task automatic after_edge(input int count);
    while (edges < count) begin
      @(posedge clk);
      #1;
    end
    check(edges == count, $sformatf("at edge %0d, expected %0d", edges, count));
  endtask

  task automatic wait_ready();
    repeat (EDGE_LIMIT + 10) begin
      if (ready === 1'b1) break;
      @(posedge clk);
      #1;
    end
  endtask

  task automatic check_result(input int hp_code, input int lp_code, input logic mode_value, input bit pinned);
    check(ready === 1'b1, "ready high");
    if (!pinned && mode_value)
      check(hp_on === 1'b1 && hp_off === 1'b1 && code_hp == hp_code,
            "HP slice wakes at ready with its gate held and its code set");
    else if (!pinned)
      check(lp_on === 1'b1 && lp_off === 1'b0 && code_lp == lp_code && half_lp === 1'b1,
            "LP stays on at ready with its code and half");
    @(posedge clk);
    #1;
    check(ready_edge == READY_EDGE, $sformatf("ready at edge %0d, expected %0d", ready_edge, READY_EDGE));
    check(ready_edge < EDGE_LIMIT - 4, "ready within 36 cycles (18 us)");
    check(err === pinned, $sformatf("err = %b, expected %b", err, pinned));
    check(dut.result_hp == hp_code, $sformatf("HP code %0d, expected %0d", dut.result_hp, hp_code));
    check(dut.result_lp == lp_code, $sformatf("LP code %0d, expected %0d", dut.result_lp, lp_code));
    check(hp_cycles == HP_CYCLES && lp_cycles == LP_CYCLES,
          $sformatf("HP slice on for %0d cycles and LP for %0d (expected %0d and %0d)",
                    hp_cycles, lp_cycles, HP_CYCLES, LP_CYCLES));
    check(hp_strobes == STROBES && lp_strobes == STROBES,
          $sformatf("eight strobes per cell (HP %0d, LP %0d)", hp_strobes, lp_strobes));
    if (pinned)
      check(hp_on === 1'b0 && lp_on === 1'b0, "both cells off with an err");
    else if (mode_value)
      check(hp_on === 1'b1 && hp_off === 1'b0 && lp_on === 1'b0 && code_hp == hp_code && half_hp === 1'b1,
            "HP gate released with its code and half a cycle after ready");
    else
      check(lp_on === 1'b1 && lp_off === 1'b0 && hp_on === 1'b0 && code_lp == lp_code && half_lp === 1'b1,
            "LP on with its code and half after ready");
  endtask

  task automatic check_centred(input int code, input real centre);
    check($itor(code) + 0.5 - centre <= 0.5 && centre - $itor(code) - 0.5 <= 0.5,
          $sformatf("code %0d with half within half an LSB of %0.2f", code, centre));
  endtask

  task automatic calibration_case(input string name, input real hp_centre, input real lp_centre,
                                  input logic mode_value);
    int hp_code, lp_code;
    begin_case(name);
    set_loop(hp_centre, lp_centre);
    hp_code = ideal_code(centre_hp, step_hp);
    lp_code = ideal_code(centre_lp, step_lp);
    start(mode_value);
    wait_ready();
    $display("  codes %0d (HP) and %0d (LP), ready at edge %0d", dut.result_hp, dut.result_lp, ready_edge);
    check_result(hp_code, lp_code, mode_value, 1'b0);
    check_centred(hp_code, hp_centre);
    check_centred(lp_code, lp_centre);
    end_case();
  endtask

  task automatic rail_case(input string name, input real hp_centre, input real lp_centre,
                           input logic mode_value, input int hp_code, input int lp_code);
    begin_case(name);
    set_loop(hp_centre, lp_centre);
    start(mode_value);
    wait_ready();
    check(dut.doubt === 1'b0, "both final-code checks pass");
    check_result(hp_code, lp_code, mode_value, 1'b1);
    end_case();
  endtask

  task automatic boundary_case(input string name, input bit lp, input real first, input real moved);
    int code;
    begin_case(name);
    set_loop(lp ? 30.3 : first, lp ? first : 30.3);
    code = ideal_code(first, lp ? LP_STEP : HP_STEP);
    start(1'b1);
    after_edge(lp ? 32 : 20);
    check((lp ? code_lp : code_hp) == code + 1, "first check under way when the threshold moves");
    if (lp) centre_lp = moved;
    else    centre_hp = moved;
    wait_ready();
    check_result(lp ? ideal_code(30.3, HP_STEP) : code, lp ? code : ideal_code(30.3, LP_STEP), 1'b1, 1'b0);
    check($itor(code) + 0.5 - moved <= 1.0 && moved - $itor(code) - 0.5 <= 1.0,
          $sformatf("code %0d with half within one LSB of the moved threshold %0.2f", code, moved));
    end_case();
  endtask

  task automatic switch_mode(input logic mode_value, input int code);
    int off_cycles = 0;
    int on_edge = 0;
    #130 mode = mode_value;
    for (int i = 1; i <= 8; i++) begin
      @(posedge clk);
      #1;
      if (hp_off === 1'b1 && lp_off === 1'b1)
        off_cycles++;
      if ((mode_value ? hp_off : lp_off) === 1'b0) begin
        on_edge = i;
        break;
      end
    end
    check(off_cycles == 1, $sformatf("one cycle with both gates held, saw %0d", off_cycles));
    check(on_edge >= 2 && on_edge <= 4, $sformatf("new cell on at edge %0d after the change", on_edge));
    if (mode_value)
      check(code_hp == code && half_hp === 1'b1, "HP returns with its code and half");
    else
      check(code_lp == code && half_lp === 1'b1, "LP returns with its code and half");
    check((mode_value ? bypass_hp : bypass_lp) === 1'b1, "feed shorted in the first cycle after release");
    @(posedge clk);
    #1 check(bypass_hp === 1'b0 && bypass_lp === 1'b0, "feed short lasts one cycle");
  endtask

  task automatic hold_clock(input real duration, input logic [25:0] expected);
    repeat (int'(duration / 1000.0)) begin
      #1000;
      check(outputs === expected, "outputs frozen while the clock is stopped");
    end
  endtask

  // exact break-before-make after READY, edges counted from the MODE change
  task automatic switch_exact(input logic mode_value, input int hp_code, input int lp_code);
    int new_code = mode_value ? hp_code : lp_code;
    #130 mode = mode_value;
    repeat (2) begin
      @(posedge clk);
      #1 check((mode_value ? lp_off : hp_off) === 1'b0 && (mode_value ? hp_on : lp_on) === 1'b0,
               "old cell on until MODE passes the synchroniser");
    end
    @(posedge clk);
    #1;
    check(hp_off === 1'b1 && lp_off === 1'b1, "both gates held at the third edge");
    check((mode_value ? hp_on : lp_on) === 1'b1 && (mode_value ? lp_on : hp_on) === 1'b0,
          "new slice wakes and old slice turns off while both gates are held");
    check(bypass_hp === 1'b0 && bypass_lp === 1'b0, "no feed short while the gates are held");
    @(posedge clk);
    #1;
    check((mode_value ? hp_off : lp_off) === 1'b0, "new gate released one cycle later");
    check((mode_value ? bypass_hp : bypass_lp) === 1'b1 && (mode_value ? bypass_lp : bypass_hp) === 1'b0,
          "new feed shorted in its first released cycle");
    check((mode_value ? code_hp : code_lp) == new_code && (mode_value ? half_hp : half_lp) === 1'b1,
          $sformatf("new cell released with its stored code %0d and half", new_code));
    @(posedge clk);
    #1;
    check(bypass_hp === 1'b0 && bypass_lp === 1'b0 && (mode_value ? hp_off : lp_off) === 1'b0,
          "feed short ends after one cycle, gate stays released");
    check(dut.result_hp == hp_code && dut.result_lp == lp_code && ready === 1'b1 && err === 1'b0,
          "stored codes unchanged by the MODE change");
  endtask

  // cells off after an error while MODE moves
  task automatic check_off_with_err(input int cycles);
    repeat (cycles) begin
      @(posedge clk);
      #130 mode = !mode;
      #1 check(ready === 1'b1 && err === 1'b1 && hp_on === 1'b0 && lp_on === 1'b0
               && hp_off === 1'b1 && lp_off === 1'b1 && code_hp === 6'd0 && code_lp === 6'd0
               && bypass_hp === 1'b0 && bypass_lp === 1'b0,
               "both cells off, codes 0 and err high while EN is high");
    end
  endtask

  initial begin
    logic [25:0] frozen;
    int          hp_code, lp_code;
    realtime     rise;

    // power up with EN low
    #10 en = 1'b0;
    repeat (4) @(posedge clk);

    calibration_case("code near 8, MODE high at READY", 8.3, 8.9, 1'b1);
    calibration_case("code near 32, MODE low at READY", 32.6, 31.4, 1'b0);
    calibration_case("code near 56, MODE high at READY", 55.8, 56.2, 1'b1);
    calibration_case("current exactly on a code boundary", 32.0, 48.0, 1'b0);

    begin_case("boundary gives the code below the trip point");
    check(ideal_code(32.0, HP_STEP) == 31 && ideal_code(48.0, LP_STEP) == 47, "boundary codes 31 and 47");
    end_case();

    begin_case("MODE toggled during calibration is ignored");
    set_loop(20.2, 43.7);
    start(1'b0);
    while (ready !== 1'b1 && edges < 24) begin
      #370 mode = !mode;
    end
    mode = 1'b0;
    wait_ready();
    check_result(ideal_code(20.2, HP_STEP), ideal_code(43.7, LP_STEP), 1'b0, 1'b0);
    end_case();

    begin_case("MODE change after READY is break-before-make");
    set_loop(27.3, 38.8);
    hp_code = ideal_code(27.3, HP_STEP);
    lp_code = ideal_code(38.8, LP_STEP);
    start(1'b1);
    wait_ready();
    check_result(hp_code, lp_code, 1'b1, 1'b0);
    repeat (3) @(posedge clk);
    switch_mode(1'b0, lp_code);
    repeat (5) @(posedge clk);
    switch_mode(1'b1, hp_code);
    repeat (2) @(posedge clk);
    switch_mode(1'b0, lp_code);
    end_case();

    begin_case("EN glitch during calibration resets and restarts");
    set_loop(40.4, 12.6);
    start(1'b1);
    wait_edges(12);
    #200 en = 1'b0;
    #1 check(outputs === SAFE, "every output at reset 1 ns after EN falls");
    #49 en = 1'b1;
    #1 check(outputs === SAFE, "outputs stay at reset after EN returns");
    wait_ready();
    check_result(ideal_code(40.4, HP_STEP), ideal_code(12.6, LP_STEP), 1'b1, 1'b0);
    end_case();

    begin_case("EN low for a long time");
    en = 1'b0;
    #1 check(outputs === SAFE, "every output at reset 1 ns after EN falls");
    for (int i = 0; i < 200; i++) begin
      @(posedge clk);
      mode = i[0];
      #1 check(outputs === SAFE, "outputs at reset with EN low and the clock running");
    end
    set_loop(33.3, 29.9);
    mode = 1'b0;
    #100 en = 1'b1;
    #1 wait_ready();
    check_result(ideal_code(33.3, HP_STEP), ideal_code(29.9, LP_STEP), 1'b0, 1'b0);
    end_case();

    begin_case("clock stopped before calibration");
    set_loop(35.5, 24.1);
    start(1'b1);
    clock_run = 1'b0;
    hold_clock(40000.0, SAFE);
    check(edges == 0 && ready === 1'b0 && hp_on === 1'b0 && lp_on === 1'b0, "no step without a clock");
    clock_run = 1'b1;
    wait_ready();
    check_result(ideal_code(35.5, HP_STEP), ideal_code(24.1, LP_STEP), 1'b1, 1'b0);
    end_case();

    begin_case("clock stopped during calibration");
    set_loop(18.7, 50.3);
    start(1'b0);
    wait_edges(10);
    #99 clock_run = 1'b0;
    frozen = outputs;
    check(hp_on === 1'b1 && ready === 1'b0, "frozen inside the HP search");
    hold_clock(30000.0, frozen);
    clock_run = 1'b1;
    wait_edges(26);
    #99 clock_run = 1'b0;
    frozen = outputs;
    check(lp_on === 1'b1 && ready === 1'b0, "frozen inside the LP search");
    hold_clock(30000.0, frozen);
    clock_run = 1'b1;
    wait_ready();
    check_result(ideal_code(18.7, HP_STEP), ideal_code(50.3, LP_STEP), 1'b0, 1'b0);
    end_case();

    begin_case("EN low while the clock is stopped");
    set_loop(30.1, 30.1);
    start(1'b1);
    wait_edges(20);
    #99 clock_run = 1'b0;
    #5000 en = 1'b0;
    #1 check(outputs === SAFE, "every output at reset without a clock edge");
    #5000 clock_run = 1'b1;
    end_case();

    begin_case("IREF missing pins both codes at 0");
    set_loop(31.0, 33.0);
    iref = 0.0;
    start(1'b1);
    wait_ready();
    check_result(0, 0, 1'b1, 1'b1);
    repeat (3) @(posedge clk);
    mode = 1'b0;
    repeat (6) @(posedge clk);
    #1 check(hp_on === 1'b0 && lp_on === 1'b0 && ready === 1'b1, "both cells stay off after a MODE change");
    iref = IREF;
    end_case();

    begin_case("replica too weak pins both codes at 63");
    set_loop(1000.0, 1000.0);
    start(1'b0);
    wait_ready();
    check_result(63, 63, 1'b0, 1'b1);
    end_case();

    begin_case("LP code pinned at 0 alone raises err");
    set_loop(30.5, -4.0);
    start(1'b1);
    wait_ready();
    check_result(30, 0, 1'b1, 1'b1);
    end_case();

    begin_case("supply rising during the HP search raises err");
    set_loop(33.4, 31.6);
    supply = 0.2;
    start(1'b1);
    wait_edges(12);
    supply = 1.0;
    wait_ready();
    $display("  HP code %0d against %0d settled", dut.result_hp, ideal_code(33.4, HP_STEP));
    check(dut.result_hp > ideal_code(33.4, HP_STEP) + 1, "starved search ends high");
    check_result(dut.result_hp, ideal_code(31.6, LP_STEP), 1'b1, 1'b1);
    end_case();

    begin_case("supply settled before the LSB keeps the code");
    set_loop(33.4, 31.6);
    supply = 0.2;
    start(1'b1);
    wait_edges(8);
    supply = 1.0;
    wait_ready();
    check_result(ideal_code(33.4, HP_STEP), ideal_code(31.6, LP_STEP), 1'b1, 1'b0);
    end_case();

    begin_case("replica weaker after the LP search raises err");
    set_loop(29.2, 35.7);
    start(1'b0);
    wait_edges(31);
    centre_lp = 38.7;
    wait_ready();
    check_result(ideal_code(29.2, HP_STEP), ideal_code(35.7, LP_STEP), 1'b0, 1'b1);
    end_case();

    begin_case("replica stronger after the LP search raises err");
    set_loop(29.2, 35.7);
    start(1'b0);
    wait_edges(32);
    centre_lp = 33.2;
    wait_ready();
    check_result(ideal_code(29.2, HP_STEP), ideal_code(35.7, LP_STEP), 1'b0, 1'b1);
    end_case();

    begin_case("EN low for one clock cycle in the HP search");
    set_loop(24.6, 41.2);
    start(1'b1);
    after_edge(12);
    #100 en = 1'b0;
    #1 check(outputs === SAFE, "every output at reset 1 ns after EN falls");
    @(posedge clk);
    #1 check(outputs === SAFE && edges == 12, "outputs at reset over the clock edge with EN low");
    #98 en = 1'b1;
    #1 check(outputs === SAFE, "outputs stay at reset after EN returns");
    wait_ready();
    check_result(ideal_code(24.6, HP_STEP), ideal_code(41.2, LP_STEP), 1'b1, 1'b0);
    end_case();

    // glitches alternate between the high and the low half of the clock, so some land on a strobe
    begin_case("EN glitch at every edge of the sequence restarts it");
    set_loop(37.9, 21.3);
    for (int position = 1; position <= 36; position++) begin
      start(position[0]);
      after_edge(position);
      #(position[0] ? 150 : 300) en = 1'b0;
      #1 check(outputs === SAFE, $sformatf("every output at reset 1 ns after a glitch at edge %0d", position));
      #49 en = 1'b1;
      #1 check(outputs === SAFE, "outputs stay at reset after EN returns");
      wait_ready();
      check_result(ideal_code(37.9, HP_STEP), ideal_code(21.3, LP_STEP), position[0], 1'b0);
    end
    end_case();

    begin_case("clock stopped low during a strobe, HP and LP searches");
    set_loop(44.1, 17.6);
    start(1'b1);
    after_edge(19);
    #300 clock_run = 1'b0;
    frozen = outputs;
    check(clk === 1'b0 && strobe === 1'b1, "stopped in the second half of the HP bit 0 strobe cycle");
    check(ready === 1'b0 && err === 1'b0 && hp_on === 1'b1 && hp_off === 1'b0 && hold_hp === 1'b0,
          "HP cell and replica on while frozen");
    check(lp_on === 1'b0 && lp_off === 1'b1 && hold_lp === 1'b1 && code_lp === 6'd0,
          "LP cell and replica off while frozen");
    hold_clock(20000.0, frozen);
    clock_run = 1'b1;
    after_edge(29);
    #300 clock_run = 1'b0;
    frozen = outputs;
    check(clk === 1'b0 && strobe === 1'b1, "stopped during an LP strobe");
    check(ready === 1'b0 && lp_on === 1'b1 && hold_lp === 1'b0 && hp_on === 1'b0 && hp_off === 1'b1
          && hold_hp === 1'b1 && code_hp === 6'd0, "only the LP cell and replica on while frozen");
    hold_clock(20000.0, frozen);
    clock_run = 1'b1;
    wait_ready();
    check_result(ideal_code(44.1, HP_STEP), ideal_code(17.6, LP_STEP), 1'b1, 1'b0);
    end_case();

    begin_case("IREF missing holds both cells off until EN falls");
    set_loop(28.4, 36.1);
    iref = 0.0;
    start(1'b0);
    wait_ready();
    check(code_hp === 6'd0 && code_lp === 6'd0, "both code outputs at 0");
    check_result(0, 0, 1'b0, 1'b1);
    check_off_with_err(6);
    en = 1'b0;
    #1 check(outputs === SAFE, "err and ready clear when EN falls");
    iref = IREF;
    mode = 1'b1;
    #100 en = 1'b1;
    #1 wait_ready();
    check_result(ideal_code(28.4, HP_STEP), ideal_code(36.1, LP_STEP), 1'b1, 1'b0);
    end_case();

    begin_case("MODE two edges before READY selects HP");
    set_loop(26.2, 39.5);
    start(1'b0);
    while (edges < 30) begin
      #370 mode = !mode;
    end
    after_edge(30);
    mode = 1'b0;
    after_edge(31);
    mode = 1'b1;
    wait_ready();
    check_result(ideal_code(26.2, HP_STEP), ideal_code(39.5, LP_STEP), 1'b1, 1'b0);
    end_case();

    begin_case("MODE one edge before READY is not taken at READY");
    set_loop(26.2, 39.5);
    hp_code = ideal_code(26.2, HP_STEP);
    lp_code = ideal_code(39.5, LP_STEP);
    start(1'b1);
    while (edges < 31) begin
      #370 mode = !mode;
    end
    after_edge(31);
    mode = 1'b0;
    after_edge(32);
    mode = 1'b1;
    after_edge(34);
    check(ready === 1'b1 && lp_on === 1'b1 && lp_off === 1'b0 && hp_on === 1'b0 && code_lp == lp_code,
          "LP selected at READY by MODE low at edge 32");
    after_edge(35);
    check(hp_on === 1'b1 && hp_off === 1'b1 && lp_off === 1'b1 && lp_on === 1'b0,
          "late MODE high handled as a change after READY, both gates held");
    after_edge(36);
    check(hp_off === 1'b0 && bypass_hp === 1'b1 && code_hp == hp_code && half_hp === 1'b1,
          "HP released with its code and feed short one cycle later");
    check(dut.result_hp == hp_code && dut.result_lp == lp_code && err === 1'b0, "codes as searched");
    end_case();

    begin_case("MODE toggled twice after READY, each change break-before-make");
    set_loop(22.7, 45.3);
    hp_code = ideal_code(22.7, HP_STEP);
    lp_code = ideal_code(45.3, LP_STEP);
    start(1'b0);
    wait_ready();
    check_result(hp_code, lp_code, 1'b0, 1'b0);
    repeat (4) @(posedge clk);
    switch_exact(1'b1, hp_code, lp_code);
    repeat (3) @(posedge clk);
    switch_exact(1'b0, hp_code, lp_code);
    end_case();

    // the checks at code + 1.5 and code - 0.5 pass here, so err comes from the code alone
    rail_case("HP code 0 raises err", 0.8, 30.4, 1'b1, 0, ideal_code(30.4, LP_STEP));
    rail_case("HP code 63 raises err", 63.8, 30.4, 1'b1, 63, ideal_code(30.4, LP_STEP));
    rail_case("LP code 0 raises err", 30.4, 0.8, 1'b0, ideal_code(30.4, HP_STEP), 0);
    rail_case("LP code 63 raises err", 30.4, 63.8, 1'b0, ideal_code(30.4, HP_STEP), 63);

    calibration_case("codes 1 and 62 keep err low", 1.8, 62.8, 1'b1);
    calibration_case("codes 62 and 1 keep err low", 62.8, 1.8, 1'b0);

    begin_case("replica weaker at the HP code plus 1.5 raises err");
    set_loop(33.4, 27.9);
    start(1'b1);
    after_edge(20);
    check(code_hp == ideal_code(33.4, HP_STEP) + 1 && half_hp === 1'b1, "HP check at code + 1.5 from edge 20");
    centre_hp = 35.0;
    wait_ready();
    check_result(ideal_code(33.4, HP_STEP), ideal_code(27.9, LP_STEP), 1'b1, 1'b1);
    end_case();

    begin_case("replica stronger at the HP code less 0.5 raises err");
    set_loop(33.4, 27.9);
    start(1'b1);
    after_edge(22);
    check(code_hp == ideal_code(33.4, HP_STEP) - 1 && half_hp === 1'b1, "HP check at code - 0.5 from edge 22");
    centre_hp = 32.0;
    wait_ready();
    check_result(ideal_code(33.4, HP_STEP), ideal_code(27.9, LP_STEP), 1'b1, 1'b1);
    end_case();

    // The threshold moves by 0.02 LSB across a code boundary after bit 0 was decided on it, as a
    // settling residual or latch noise can. No check reads that boundary code again, so the code
    // stays within one of the moved threshold and err stays low.
    boundary_case("HP bit 0 kept, threshold then just below its code", 0, 33.01, 32.99);
    boundary_case("HP bit 0 dropped, threshold then just above the next code", 0, 32.99, 33.01);
    boundary_case("LP bit 0 kept, threshold then just below its code", 1, 27.01, 26.99);
    boundary_case("LP bit 0 dropped, threshold then just above the next code", 1, 26.99, 27.01);

    begin_case("READY timing");
    set_loop(32.5, 32.5);
    start(1'b1);
    rise = $realtime;
    wait_ready();
    $display("  ready at clock edge %0d after EN rises, %0.2f us at 2 MHz",
             ready_edge, (ready_time - rise) / 1000.0);
    check(ready_edge == READY_EDGE && ready_edge < EDGE_LIMIT, "ready at edge 34, under 40");
    end_case();

    en = 1'b0;
    #1000;
    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #5ms;
    $display("timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
