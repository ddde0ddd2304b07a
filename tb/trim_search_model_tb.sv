`timescale 1ns/1ps

// Self-checking testbench of trim_search around the real-number model
module trim_search_model_tb;

  localparam real PERIOD = 1000.0;
  localparam int DRAWN = 48;
  localparam real SPAN_V = 20.0e-3;
  localparam real MARGIN_V = 10.0e-6;
  localparam int NORMAL_PERIODS = 10;

  // After one zero period from a rail the follower is still about 1 mV from its settled value, which two
  // periods of integration refer back to the input as about 1.3 uV. A drawn offset that close to a code
  // step may end on either side of it, so the code check accepts both codes there and the residual decides.
  localparam real BAND_V = 5.0e-6;

  // The model has no pd, so the bench stands in for the macro while it is off and waking up. The output
  // can sit on either side of vref for up to 50 us after pd falls, and the latch is taken to decide high
  // all that time, which clears every bit decided then.
  localparam int JUMP_PERIODS = 50;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic load = 1'b0;
  logic [5:0] code_in = 6'b000000;
  logic pd = 1'b0;
  logic dec, latched, trim, zero, done;
  logic [5:0] code;
  real emf = 0.0;
  real offset = 0.0;
  real out, vref;

  int unsigned seed = 5813;
  int steps[8] = '{1, 2, 16, 31, 32, 33, 48, 63};
  int passed = 0;
  int failed = 0;
  int cases = 0;

  int jump_left = 0;
  logic pd_seen = 1'b0;

  trim_search dut (.*);
  spelt_whip_model model (.*, .dec(latched));

  // Timing and model values as built
  int zero_periods = dut.ZERO;
  int bit_periods = dut.ZERO + dut.SETTLE;
  int search_periods = 6 * (dut.ZERO + dut.SETTLE) + dut.DISCHARGE;
  int wake_periods = dut.WAKE;
  int stages = dut.STAGES;
  real lsb = model.LSB_V;
  real shift = model.SHIFT_LSB;
  real vos = model.VOS_V;

  always #(PERIOD / 2) clk = ~clk;

  // Wake-up jump, after any pd since the last edge, as a pulse between two edges turns the macro off too
  always @(posedge pd)
    pd_seen = 1'b1;

  always @(posedge clk) begin
    if (pd_seen)
      jump_left <= JUMP_PERIODS;
    else if (jump_left > 0)
      jump_left <= jump_left - 1;
    pd_seen = pd;
  end

  assign dec = pd || jump_left > 0 ? 1'b1 : latched;

  // Watchdog
  initial begin
    #20ms;
    $display("error: time-out at %0t, the bench did not finish", $time);
    $fatal(1);
  end

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic void check(input bit ok, input string what);
    if (ok)
      passed++;
    else begin
      failed++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endfunction

  // Icarus 13 misreads $isunknown on a concatenation, so the reduction XOR stands in
  function automatic bit at_reset_state();
    return ^{trim, zero, code, done} !== 1'bx && trim == 1'b0 && zero == 1'b0 && code == 6'b100000 && done == 1'b0;
  endfunction

  // Position of an untrimmed offset on the code scale of trim mode. The search keeps the largest code
  // whose trim-mode output is not above vref, and the shift of trim mode makes that the code whose
  // normal-mode output is nearest vref.
  function automatic real code_scale(input real untrimmed);
    return 31.5 + shift - untrimmed / lsb;
  endfunction

  function automatic int clamp(input int value);
    return value < 0 ? 0 : value > 63 ? 63 : value;
  endfunction

  // Untrimmed offset at the step from code k - 1 up to code k
  function automatic real step_at(input int k);
    return lsb * (31.5 + shift - k);
  endfunction

  function automatic real normal_residual(input real untrimmed, input int value);
    return untrimmed + lsb * (value - 31.5);
  endfunction

  // First edge after a time in ns from the start edge; no pd edge is placed on a clock edge
  function automatic int edge_after(input real at);
    return $rtoi($floor(at / PERIOD)) + 1;
  endfunction

  // One search, with start or load pulsed at chosen edges, and pd high either for pd_periods edges from
  // pd_at or from pulse_at for pulse_width ns after the start edge; negative means never. The synchronised
  // flag abandons the search stages edges after the first edge past the rise, unless done has risen by then,
  // and the search starts again wake_periods after the edge that lies stages edges past the fall.
  task automatic search(input real untrimmed, input int start_at = -1, input int load_at = -1,
                        input int pd_at = -1, input int pd_periods = 0, input real pulse_at = -1.0,
                        input real pulse_width = 0.0);
    real scale = code_scale(untrimmed);
    int raw = $rtoi($floor(scale));
    int expected = clamp(raw);
    bit in_range = raw >= 0 && raw <= 63;
    real fraction = scale - raw;
    int neighbour = clamp(fraction < 0.5 ? raw - 1 : raw + 1);
    real to_step = lsb * (fraction < 0.5 ? fraction : 1.0 - fraction);
    int finish = -1;
    bit powered_down = pd_at >= 0 || pulse_at >= 0.0;
    real rise = pulse_at >= 0.0 ? pulse_at : (pd_at - 0.5) * PERIOD;
    real fall = pulse_at >= 0.0 ? pulse_at + pulse_width : rise + pd_periods * PERIOD;
    int abandon_at = edge_after(rise) + stages;
    bit abandoned = powered_down && abandon_at <= search_periods;
    int restart = abandoned ? edge_after(fall) + stages + wake_periods : 0;
    // After a pulse that comes too late to abandon the search the output still wakes up, so the next case waits
    int after = powered_down && !abandoned ? wake_periods : 0;
    int active = -1;
    real residual;
    string label = $sformatf("search from %0.4f mV", untrimmed * 1.0e3);
    if (start_at >= 0)
      label = {label, $sformatf(" with start at period %0d", start_at)};
    if (load_at >= 0)
      label = {label, $sformatf(" with load at period %0d", load_at)};
    if (pd_at >= 0)
      label = {label, $sformatf(" with pd high from period %0d for %0d periods", pd_at, pd_periods)};
    if (pulse_at >= 0.0)
      label = {label, $sformatf(" with pd high from %0.0f to %0.0f ns", pulse_at, pulse_at + pulse_width)};
    cases++;

    offset = untrimmed - vos;
    for (int n = 0; n <= restart + search_periods + 2 + after; n++) begin
      @(negedge clk);
      start = n == 0 || n == start_at;
      load = n == load_at;
      code_in = load ? ~6'(expected) : 6'b000000;
      if (n == 0 && powered_down)
        fork
          begin
            #(PERIOD / 2.0 + rise);
            pd = 1'b1;
            #(fall - rise);
            pd = 1'b0;
          end
        join_none
      @(posedge clk);
      #1;
      if (done === 1'b1 && finish < 0)
        finish = n;
      if (powered_down && n >= abandon_at && (n < restart || !abandoned) && (trim !== 1'b0 || zero !== 1'b0) && active < 0)
        active = n;
    end
    start = 1'b0;
    load = 1'b0;
    code_in = 6'b000000;
    pd = 1'b0;

    if (powered_down)
      check(active < 0, $sformatf("%s: trim or zero high at period %0d, before the search restarts at period %0d",
                                  label, active, restart));

    repeat (NORMAL_PERIODS) @(posedge clk);
    #1;
    residual = out - vref;

    check(finish == restart + search_periods && trim === 1'b0 && zero === 1'b0,
          $sformatf("%s: done after %0d periods with trim %b zero %b, expected %0d periods with both low",
                    label, finish, trim, zero, restart + search_periods));
    check(code === 6'(expected) || (in_range && to_step < BAND_V && code === 6'(neighbour)),
          $sformatf("%s ends on code %0d, expected %0d", label, code, expected));
    if (in_range)
      check(magnitude(residual) <= lsb / 2.0 + MARGIN_V,
            $sformatf("%s leaves %0.4f mV in normal mode, over half an LSB", label, residual * 1.0e3));
    else
      check(magnitude(residual - normal_residual(untrimmed, expected)) <= MARGIN_V,
            $sformatf("%s leaves %0.4f mV in normal mode, expected %0.4f mV on the rail code", label,
                      residual * 1.0e3, normal_residual(untrimmed, expected) * 1.0e3));
  endtask

  task automatic load_code(input real untrimmed, input logic [5:0] value);
    real residual;
    cases++;
    offset = untrimmed - vos;
    @(negedge clk);
    code_in = value;
    load = 1'b1;
    @(negedge clk);
    load = 1'b0;
    code_in = 6'b000000;
    check(code === value && done === 1'b1 && trim === 1'b0 && zero === 1'b0,
          $sformatf("load of %b gives code %b done %b trim %b zero %b", value, code, done, trim, zero));
    repeat (NORMAL_PERIODS) @(posedge clk);
    #1;
    residual = out - vref;
    check(magnitude(residual - normal_residual(untrimmed, value)) <= MARGIN_V,
          $sformatf("load of %b leaves %0.4f mV in normal mode, expected %0.4f mV", value, residual * 1.0e3,
                    normal_residual(untrimmed, value) * 1.0e3));
  endtask

  // pd high for periods whole periods from a falling edge, or, with a pulse_width in ns, a pulse between two
  // rising edges
  task automatic pd_pulse(input int periods, input real pulse_width = 0.0);
    @(negedge clk);
    if (pulse_width > 0.0) begin
      #(PERIOD / 8);
      pd = 1'b1;
      #(pulse_width);
    end else begin
      pd = 1'b1;
      repeat (periods) @(negedge clk);
    end
    pd = 1'b0;
  endtask

  // pd pulsed in idle with the clock running leaves the code and done alone. A pulse_width in ns puts a
  // pulse between two edges instead of whole periods.
  task automatic power_down_idle(input int periods, input real pulse_width = 0.0);
    logic [5:0] kept = code;
    logic was_done = done;
    cases++;
    pd_pulse(periods, pulse_width);
    repeat (wake_periods + 2) @(posedge clk);
    #1;
    check(code === kept && done === was_done && trim === 1'b0 && zero === 1'b0,
          $sformatf("pd in idle turns code %b done %b into code %b done %b trim %b zero %b", kept, was_done,
                    code, done, trim, zero));
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // Reset before any clock edge
    #(PERIOD / 8);
    rst_n = 1'b0;
    #1;
    check(at_reset_state(), $sformatf("reset state while in reset: trim %b zero %b code %b done %b", trim, zero, code, done));
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    check(at_reset_state(), $sformatf("reset state after release: trim %b zero %b code %b done %b", trim, zero, code, done));

    // Drawn offsets over the range and past both ends
    repeat (DRAWN)
      search(-SPAN_V + 2.0 * SPAN_V * real'($urandom(seed) % 1000001) / 1.0e6);

    // Either side of chosen code steps
    foreach (steps[i]) begin
      search(step_at(steps[i]) - 0.05 * lsb);
      search(step_at(steps[i]) + 0.05 * lsb);
    end

    // Either side of both ends of the range, and well past them
    search(step_at(0) - 0.05 * lsb);
    search(step_at(0) + 0.05 * lsb);
    search(step_at(64) - 0.05 * lsb);
    search(step_at(64) + 0.05 * lsb);
    search(25.0e-3);
    search(-25.0e-3);

    // Start and load while busy are ignored
    search(3.3e-3, 1);
    search(3.3e-3, bit_periods + zero_periods + 1);
    search(-7.1e-3, 6 * bit_periods + 1);
    search(-7.1e-3, -1, 2);
    search(12.4e-3, -1, 3 * bit_periods + zero_periods);
    search(12.4e-3, -1, 6 * bit_periods + 1);

    // Load while idle, then a search from the centre code
    load_code(1.7e-3, 6'b010110);
    load_code(-2.9e-3, 6'b101001);
    search(-5.2e-3);

    // Power-down in mid-search, in the discharge and at the start edge
    search(-8.7e-3, -1, -1, bit_periods + zero_periods + 1, 5);
    search(4.6e-3, -1, -1, 3 * bit_periods, 1);
    search(-1.3e-3, -1, -1, 6 * bit_periods + 1, 2);
    search(11.2e-3, -1, -1, 0, 3);

    // Short pd pulses between two edges: in bit 4's compare window, over most of that period, in a follow
    // period, just after the start edge and just before the last decision
    search(-8.7e-3, -1, -1, -1, 0, 5.35 * PERIOD, 300.0);
    search(4.6e-3, -1, -1, -1, 0, 5.1 * PERIOD, 800.0);
    search(-1.3e-3, -1, -1, -1, 0, 8.35 * PERIOD, 300.0);
    search(11.2e-3, -1, -1, -1, 0, 0.65 * PERIOD, 300.0);
    search(-14.2e-3, -1, -1, -1, 0, (6 * bit_periods - 0.65) * PERIOD, 300.0);

    // Short pd pulses over a rising edge, in a compare window and in the discharge
    search(2.5e-3, -1, -1, -1, 0, (2 * bit_periods + 1.85) * PERIOD, 300.0);
    search(-6.3e-3, -1, -1, -1, 0, (6 * bit_periods + 0.85) * PERIOD, 300.0);

    // Start and load while the search waits for the wake-up are ignored
    search(-8.7e-3, 4 * bit_periods + 50, -1, 4 * bit_periods + 2, 40);
    search(6.1e-3, -1, 2 * bit_periods + 30, 2 * bit_periods + 2, 20);

    // Power-down in idle keeps the stored code
    power_down_idle(10);
    load_code(0.6e-3, 6'b011101);
    power_down_idle(3);
    power_down_idle(0, 300.0);

    // Reset in mid-search
    offset = 9.9e-3 - vos;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (2 * bit_periods + 1) @(negedge clk);
    #(PERIOD / 8);
    rst_n = 1'b0;
    #1;
    check(at_reset_state(), $sformatf("reset in mid-search: trim %b zero %b code %b done %b", trim, zero, code, done));
    @(negedge clk);
    rst_n = 1'b1;
    repeat (search_periods) @(posedge clk);
    #1;
    check(at_reset_state(), $sformatf("idle after a mid-search reset: trim %b zero %b code %b done %b", trim, zero, code, done));

    // The search runs again after the reset
    search(9.9e-3);

    // A reset between a short pd pulse and the next edge clears the flag, so a search right after it runs
    // without the wait. The wake-up jump is cleared after that edge, as only the logic is checked here.
    pd_pulse(0, 300.0);
    #20;
    rst_n = 1'b0;
    #20;
    rst_n = 1'b1;
    @(posedge clk);
    #1;
    jump_left = 0;
    search(-3.4e-3);

    $display("cases = %0d", cases);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
