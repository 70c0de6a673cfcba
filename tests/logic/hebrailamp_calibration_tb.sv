`timescale 1ns / 1ps

module hebrailamp_calibration_tb;

  // TIMING
  localparam real CLOCK_PERIOD = 100.0;
  localparam real RESET_TIME = 2000.0;
  localparam real INTEGRATE_TIME = 5000.0;
  localparam real SEARCH_TIME_LIMIT = 45000.0;  // to cal_done from the later of cal_start and bias_ok
  localparam int DONE_LIMIT_CYCLES = 2000;
  localparam int REPORTED_FAILURES = 40;

  // AMPLIFIER MODEL
  localparam real PI = 3.14159265358979;
  localparam real SUPPLY = 3.3;
  localparam real REFERENCE = SUPPLY / 4;
  localparam real SLEW = 10.0e-3;          // V/ns
  localparam real MODEL_STEP = 10.0;       // ns
  localparam real COMPARATOR_DELAY = 150.0;  // longer than a clock, so a decision read too early is the last bit's
  localparam real MID_CODE = 15.5;
  localparam real BOUNDARY_MARGIN = 0.06;  // mV, beside a code boundary
  localparam real WAKE_TIME = 1000.0;      // ns, from enable high to the amplifier and bias_ok back

  logic       clk = 1'b0;
  logic       reset_n = 1'b0;
  logic       cal_start = 1'b0;
  logic       load = 1'b0;
  logic [4:0] code_in = 5'd0;
  logic       bias_ok = 1'b1;
  logic       decision = 1'b0;
  logic [4:0] code;
  logic       cal, integrate, strobe, cal_done;

  hebrailamp_calibration dut (.*);

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // RESULTS
  int failures = 0;
  int checks = 0;
  int cases = 0;
  string case_name = "start";

  task automatic check(input bit passed, input string message);
    checks++;
    if (!passed) begin
      failures++;
      if (failures <= REPORTED_FAILURES) $display("FAIL at %.1f ns, case %s: %s", $realtime, case_name, message);
    end
  endtask

  // Icarus gives $isunknown of a concatenation as 1, so a reduction is used instead.
  function automatic bit known(input logic [8:0] value);
    return (^value) !== 1'bx;
  endfunction

  // AMPLIFIER
  // Offset (out minus in, unity gain) rises with the code. While cal is high the spare trim
  // unit pulls it down by half a code step.
  real raw_offset_mv = 0.0;
  real step_mv = 0.92;
  real comparator_offset_mv = 20.0;
  real gbw = 24.0e6;
  real pin_level = 0.0;
  logic alive = 1'b1;
  real out = 0.0;

  function automatic real trim_offset_mv(input int trim_code, input bit calibrating);
    return raw_offset_mv + (trim_code - MID_CODE) * step_mv - (calibrating ? step_mv / 2 : 0.0);
  endfunction

  function automatic real limited(input real value, input real low, input real high);
    return (value < low) ? low : (value > high) ? high : value;
  endfunction

  // Closed loop (normal operation on the pin, or the reset phase on the reference): a first-order
  // approach with the unity-gain bandwidth, slew limited. Integration: both pair gates on the
  // reference, so out moves at 2 pi GBW times the residual.
  initial begin : amplifier
    real offset, target, change;
    #(MODEL_STEP / 2);
    forever begin
      offset = trim_offset_mv(code, cal === 1'b1) * 1.0e-3;
      if (!alive) change = 0.0;
      else if (cal === 1'b1 && integrate === 1'b1) change = 2 * PI * gbw * offset * MODEL_STEP * 1.0e-9;
      else begin
        target = (cal === 1'b1 ? REFERENCE : pin_level) + offset;
        change = (target - out) * (1.0 - $exp(-2 * PI * gbw * MODEL_STEP * 1.0e-9));
      end
      out = limited(out + limited(change, -SLEW * MODEL_STEP, SLEW * MODEL_STEP), 0.0, SUPPLY);
      #(MODEL_STEP);
    end
  end

  // COMPARATOR
  // Samples out against the reference on the strobe's rising edge and holds the result until
  // the next strobe. Its output rests low without bias.
  always @(posedge strobe) begin
    logic result;
    result = alive && (out > REFERENCE + comparator_offset_mv * 1.0e-3);
    decision <= #(COMPARATOR_DELAY) result;
  end

  always @(negedge alive) decision <= 1'b0;

  // EXPECTED CODE
  function automatic real integration_gain();
    return 2 * PI * gbw * INTEGRATE_TIME * 1.0e-9;
  endfunction

  function automatic real decision_error_mv();
    return (comparator_offset_mv < 0 ? -comparator_offset_mv : comparator_offset_mv) / (1.0 + integration_gain()) + 0.001;
  endfunction

  // The highest code whose residual in calibration is negative, or 0.
  function automatic int ideal_code();
    int best = 0;
    for (int trial = 0; trial < 32; trial++)
      if (trim_offset_mv(trial, 1'b1) < 0.0) best = trial;
    return best;
  endfunction

  task automatic check_code(input bit exact);
    real residual_mv, bound_mv, limit_mv;
    residual_mv = trim_offset_mv(code, 1'b0);
    bound_mv = step_mv / 2 + decision_error_mv();
    limit_mv = 16 * step_mv + decision_error_mv();
    check(!$isunknown(code), "code unknown after the search");
    if (raw_offset_mv > limit_mv) check(code == 5'd0, $sformatf("offset %.3f mV above the trim range: code %0d, expected 0", raw_offset_mv, code));
    else if (raw_offset_mv < -limit_mv) check(code == 5'd31, $sformatf("offset %.3f mV below the trim range: code %0d, expected 31", raw_offset_mv, code));
    else check(residual_mv <= bound_mv && residual_mv >= -bound_mv,
               $sformatf("offset %.3f mV, step %.3f mV: code %0d leaves %.4f mV, more than %.4f mV", raw_offset_mv, step_mv, code, residual_mv, bound_mv));
    if (exact) check(code == ideal_code(), $sformatf("offset %.3f mV, step %.3f mV: code %0d, expected %0d", raw_offset_mv, step_mv, code, ideal_code()));
  endtask

  // MONITORS
  // Sampled on the falling clock edge, away from the edges on which the outputs move.
  logic monitoring = 1'b0;
  logic [4:0] last_code = 5'd0;
  logic last_integrate = 1'b0;
  realtime code_change = 0, reset_start = 0, integrate_rise = 0, strobe_rise = 0, search_request = 0, bias_fall = 0;
  int strobes = 0;

  always @(negedge clk) begin
    if (code !== last_code) code_change = $realtime;
    if (monitoring) begin
      check(known({code, cal, integrate, strobe, cal_done}), "an output is unknown");
      check(!(cal === 1'b1 && cal_done === 1'b1), "cal and cal_done high together");
      check(cal === 1'b1 || integrate !== 1'b1, "integrate high with cal low");
      check(!(integrate === 1'b1 && last_integrate === 1'b1 && code !== last_code), "code moved during integration");
      check(bias_ok === 1'b1 || cal !== 1'b1 || $realtime - bias_fall < 4 * CLOCK_PERIOD, "cal high without bias_ok");
    end
    last_code = code;
    last_integrate = integrate;
  end

  always @(posedge cal or negedge integrate) reset_start = $realtime;

  always @(posedge integrate) begin
    integrate_rise = $realtime;
    if (monitoring) begin
      check(cal === 1'b1, "integrate rose with cal low");
      check($realtime - reset_start >= RESET_TIME - 1.0, $sformatf("reset phase of %.0f ns", $realtime - reset_start));
      check($realtime - code_change >= RESET_TIME - CLOCK_PERIOD / 2 - 1.0,
            $sformatf("code settled for only %.0f ns before integration", $realtime - code_change + CLOCK_PERIOD / 2));
    end
  end

  always @(posedge strobe) begin
    strobe_rise = $realtime;
    strobes++;
    if (monitoring) begin
      check(cal === 1'b1 && integrate === 1'b1, "strobe outside the integration");
      check($realtime - integrate_rise > INTEGRATE_TIME - 1.0 && $realtime - integrate_rise < INTEGRATE_TIME + 1.0,
            $sformatf("integration of %.0f ns", $realtime - integrate_rise));
    end
  end

  always @(negedge strobe)
    if (monitoring)
      check($realtime - strobe_rise > CLOCK_PERIOD - 1.0 && $realtime - strobe_rise < CLOCK_PERIOD + 1.0,
            $sformatf("strobe of %.0f ns", $realtime - strobe_rise));

  always @(posedge cal_start or posedge cal) strobes = 0;
  always @(posedge cal_start or posedge bias_ok) search_request = $realtime;
  always @(negedge bias_ok) bias_fall = $realtime;

  always @(posedge cal_done)
    if (monitoring) begin
      check(strobes == 5, $sformatf("%0d strobes in the search", strobes));
      check($realtime - search_request <= SEARCH_TIME_LIMIT,
            $sformatf("search ended %.0f ns after cal_start or bias_ok", $realtime - search_request));
    end

  // STIMULUS
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // SHUTDOWN
  // enable low stops the amplifier and drops bias_ok at once; both come back together after
  // WAKE_TIME, as the supply detector's re-check ends with the output settled.
  task automatic shutdown(input real hold);
    alive = 1'b0;
    bias_ok = 1'b0;
    #(hold);
    #(WAKE_TIME);
    alive = 1'b1;
    bias_ok = 1'b1;
  endtask

  task automatic pulse_start();
    #(37.0);
    cal_start = 1'b1;
    #(CLOCK_PERIOD * 10);
    cal_start = 1'b0;
  endtask

  task automatic pulse_load();
    #(23.0);
    load = 1'b1;
    #(CLOCK_PERIOD * 10);
    load = 1'b0;
  endtask

  task automatic wait_done(output bit finished);
    int count = 0;
    finished = 1'b0;
    while (count < DONE_LIMIT_CYCLES && cal_done !== 1'b1) begin
      @(posedge clk);
      count++;
    end
    finished = (cal_done === 1'b1);
    check(finished, $sformatf("no cal_done within %0d clocks", DONE_LIMIT_CYCLES));
  endtask

  // The output sits at a rail, as the pin leaves it, before each search.
  task automatic calibrate(input string name, input real raw, input real step, input real comparator, input real bandwidth,
                           input real rail, input bit exact);
    bit finished;
    case_name = name;
    cases++;
    raw_offset_mv = raw;
    step_mv = step;
    comparator_offset_mv = comparator;
    gbw = bandwidth;
    pin_level = rail;
    #(3000.0);
    pulse_start();
    wait_done(finished);
    if (finished) check_code(exact);
    cycles(5);
  endtask

  // CASES
  initial begin
    bit finished;
    real boundary;
    logic [4:0] calibrated;

    // POWER-UP
    monitoring = 1'b0;
    cycles(3);
    #(13.0);
    code_in = 5'd7;
    reset_n = 1'b1;
    cycles(4);
    monitoring = 1'b1;
    case_name = "reset release";
    check(code == 5'd7, $sformatf("code %0d after reset release, expected code_in 7", code));
    check(cal == 1'b0 && cal_done == 1'b0, "calibration running after reset release");

    // BESIDE EVERY CODE BOUNDARY, FROM BOTH RAILS
    // Boundary k lies between codes k-1 and k; the trim range ends at 16 steps either way.
    for (int k = 0; k <= 32; k++) begin
      boundary = (16 - k) * 0.92;
      for (int side = -1; side <= 1; side += 2)
        for (int high_rail = 0; high_rail < 2; high_rail++)
          calibrate($sformatf("boundary %0d %s, from the %s rail", k, (side > 0) ? "above" : "below", high_rail ? "upper" : "lower"),
                    boundary + side * BOUNDARY_MARGIN, 0.92, (k % 2) ? 20.0 : -20.0, 24.0e6, high_rail ? SUPPLY : 0.0, 1'b1);
    end

    // OVER THE WHOLE RANGE AND BEYOND
    for (int index = 0; index <= 40; index++)
      calibrate($sformatf("range point %0d", index), -20.0 + index * 1.013, (index % 3 == 0) ? 0.80 : (index % 3 == 1) ? 0.92 : 1.10,
                (index % 2) ? 18.0 : -18.0, ((index / 3) % 2) ? 43.0e6 : 24.0e6, (index % 2) ? 0.0 : SUPPLY, 1'b0);

    // START DURING A SEARCH
    // The offset moves between the two requests, so only a search run wholly after the second
    // one lands on the expected code.
    case_name = "cal_start during a search";
    cases++;
    raw_offset_mv = 5.2;
    step_mv = 0.92;
    comparator_offset_mv = 20.0;
    gbw = 24.0e6;
    pin_level = 0.0;
    #(3000.0);
    pulse_start();
    #(20000.0);
    check(cal === 1'b1, "no search running before the second cal_start");
    raw_offset_mv = -7.3;
    pulse_start();
    cycles(5 * 74);
    check(cal_done === 1'b0, "cal_done where the first search would have ended");
    wait_done(finished);
    if (finished) check_code(1'b1);
    cycles(5);

    // RESET DURING A SEARCH
    case_name = "reset during a search";
    cases++;
    raw_offset_mv = -3.1;
    pulse_start();
    #(17000.0 + 41.0);
    check(cal === 1'b1, "no search running before the reset");
    reset_n = 1'b0;
    #(2.0);
    check(code === 5'b10000 && cal === 1'b0 && integrate === 1'b0 && strobe === 1'b0 && cal_done === 1'b0,
          $sformatf("outputs during reset: code %b cal %b integrate %b strobe %b cal_done %b", code, cal, integrate, strobe, cal_done));
    code_in = 5'd9;
    #(1000.0);
    reset_n = 1'b1;
    cycles(4);
    check(code === 5'd9, $sformatf("code %0d after reset release, expected code_in 9", code));
    cycles(600);
    check(cal === 1'b0 && cal_done === 1'b0 && code === 5'd9, "search resumed after reset without cal_start");

    // LOAD AND CODE_IN AFTER CAL_DONE
    calibrate("calibrated code holds", 2.4, 0.92, 20.0, 24.0e6, SUPPLY, 1'b1);
    case_name = "calibrated code holds";
    calibrated = code;
    code_in = ~calibrated;
    #(100000.0);
    check(code === calibrated, $sformatf("code %0d 100 us after cal_done with code_in %0d, expected %0d", code, code_in, calibrated));
    check(cal_done === 1'b1, "cal_done fell without cal_start");
    case_name = "load after cal_done";
    cases++;
    pulse_load();
    cycles(5);
    check(code === ~calibrated, $sformatf("code %0d after load, expected code_in %0d", code, code_in));
    check(cal_done === 1'b1, "cal_done fell on load");
    load = 1'b1;
    cycles(5);
    code_in = 5'd3;
    cycles(20);
    check(code === ~calibrated, "code followed code_in while load stayed high");
    load = 1'b0;
    cycles(5);

    // LOAD DURING A SEARCH
    case_name = "load during a search";
    cases++;
    raw_offset_mv = 6.0;
    pulse_start();
    #(15000.0);
    check(cal === 1'b1, "no search running before load");
    code_in = 5'd21;
    pulse_load();
    cycles(5);
    check(code === 5'd21 && cal === 1'b0 && integrate === 1'b0 && strobe === 1'b0, "load did not end the search");
    cycles(500);
    check(cal_done === 1'b0 && code === 5'd21, "search went on after load");

    // LATE BIAS
    // Without bias every decision is low, so a search run now would keep every bit.
    case_name = "bias_ok late";
    cases++;
    raw_offset_mv = 1.7;
    alive = 1'b0;
    bias_ok = 1'b0;
    #(5000.0);
    strobes = 0;
    pulse_start();
    #(100000.0);
    check(cal === 1'b0 && integrate === 1'b0 && strobe === 1'b0 && strobes == 0, "search started without bias_ok");
    check(cal_done === 1'b0 && code === 5'd21, "code or cal_done moved without bias_ok");
    alive = 1'b1;
    #(1000.0);
    bias_ok = 1'b1;
    wait_done(finished);
    if (finished) check_code(1'b1);
    cycles(5);

    // BIAS LOST DURING A SEARCH
    case_name = "bias_ok lost during a search";
    cases++;
    raw_offset_mv = -9.4;
    pulse_start();
    #(25000.0);
    alive = 1'b0;
    bias_ok = 1'b0;
    cycles(4);
    check(cal === 1'b0 && integrate === 1'b0 && strobe === 1'b0, "search went on without bias_ok");
    #(20000.0);
    check(cal_done === 1'b0, "cal_done without bias_ok");
    alive = 1'b1;
    #(1000.0);
    bias_ok = 1'b1;
    wait_done(finished);
    if (finished) check_code(1'b1);
    cycles(5);

    // SHUTDOWN DURING A SEARCH
    case_name = "shutdown during a search";
    cases++;
    raw_offset_mv = 4.6;
    pulse_start();
    #(22000.0 + 17.0);
    check(cal === 1'b1, "no search running before the shutdown");
    fork
      shutdown(30000.0);
      begin
        cycles(4);
        check(cal === 1'b0 && integrate === 1'b0 && strobe === 1'b0, "search went on in shutdown");
      end
    join
    check(cal_done === 1'b0, "cal_done after a search cut by a shutdown");
    wait_done(finished);
    if (finished) check_code(1'b1);
    cycles(5);

    // SHUTDOWN AFTER CAL_DONE
    calibrate("shutdown after cal_done", -6.2, 0.92, -20.0, 24.0e6, 0.0, 1'b1);
    case_name = "shutdown after cal_done";
    calibrated = code;
    strobes = 0;
    shutdown(200000.0);
    cycles(600);
    check(code === calibrated, $sformatf("code %0d after a shutdown, expected %0d", code, calibrated));
    check(cal_done === 1'b1 && cal === 1'b0 && strobes == 0, "a search ran or cal_done fell after a shutdown");

    $display("note: %0d checks in %0d cases", checks, cases);
    $display("failures = %0d", failures);
    $finish;
  end

  // Bounded by simulated time: a hung search ends the run without a summary.
  initial begin
    #(40.0e6);
    $display("error: the testbench ran past 40 ms");
    $fatal(1);
  end

endmodule
