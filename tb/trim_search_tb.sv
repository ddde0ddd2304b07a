`timescale 1ns/1ps

// Self-checking testbench for trim_search with a behavioural comparator
module trim_search_tb;

  localparam real PERIOD = 1000.0;

  // While pd is high and for up to 50 us after it falls the output can sit on either side of vref, and the
  // comparator here decides high all that time, which clears every bit decided then.
  localparam int JUMP_PERIODS = 50;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic load = 1'b0;
  logic [5:0] code_in = 6'b000000;
  logic dec = 1'b0;
  logic pd = 1'b0;
  logic trim, zero, done;
  logic [5:0] code;

  real offset_lsb = 0.0;
  real offsets[22] = '{-40.0, -31.6, -31.5, -31.4, -20.3, -10.51, -10.49, -0.51, -0.5, -0.49, 0.0,
                       0.49, 0.5, 0.51, 7.7, 15.0, 30.49, 30.51, 31.4, 31.5, 31.6, 40.0};
  int jump_left = 0;
  logic pd_seen = 1'b0;
  int passed = 0;
  int failed = 0;

  trim_search dut (.*);

  // Timing as built, so the bench follows the parameters of the logic
  int zero_periods = dut.ZERO;
  int bit_periods = dut.ZERO + dut.SETTLE;
  int search_periods = 6 * (dut.ZERO + dut.SETTLE) + dut.DISCHARGE;
  int wake_periods = dut.WAKE;
  int stages = dut.STAGES;

  always #(PERIOD / 2) clk = ~clk;

  // Comparator, registered on the clock like the latch. A pd pulse between two edges turns the amplifier off
  // too, so the comparator takes any pd since the last edge.
  always @(posedge pd)
    pd_seen = 1'b1;

  always @(posedge clk) begin
    jump_left <= pd_seen ? JUMP_PERIODS : jump_left > 0 ? jump_left - 1 : 0;
    dec <= pd_seen || jump_left > 0 ? 1'b1 : offset_lsb + real'(code) - 31.5 > 0.0;
    pd_seen = pd;
  end

  function automatic void check(input bit ok, input string what);
    if (ok)
      passed++;
    else begin
      failed++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endfunction

  // Icarus 13 misreads $isunknown on a concatenation, so the reduction XOR stands in
  function automatic bit outputs_known();
    return ^{trim, zero, code, done} !== 1'bx;
  endfunction

  function automatic bit at_reset_state();
    return outputs_known() && trim == 1'b0 && zero == 1'b0 && code == 6'b100000 && done == 1'b0;
  endfunction

  // Largest code whose output does not go above the reference
  function automatic logic [5:0] expected_code(input real offset);
    real target = 31.5 - offset;
    if (target < 0.0)
      return 6'd0;
    if (target >= 63.0)
      return 6'd63;
    return 6'($rtoi(target));
  endfunction

  // Outputs after edge n of a search, counting the start edge as 0
  function automatic logic [8:0] expected_outputs(input int n, input logic [5:0] result);
    int bit_index;
    logic [5:0] above;
    if (n >= search_periods)
      return {1'b0, 1'b0, result, 1'b1};
    if (n >= 6 * bit_periods)
      return {1'b0, 1'b1, result, 1'b0};
    bit_index = 5 - n / bit_periods;
    above = result & ~((6'd1 << (bit_index + 1)) - 6'd1);
    return {1'b1, n % bit_periods < zero_periods, above | 6'd1 << bit_index, 1'b0};
  endfunction

  // First edge after a time in ns from the start edge; no pd edge is placed on a clock edge
  function automatic int edge_after(input real at);
    return $rtoi($floor(at / PERIOD)) + 1;
  endfunction

  // One search, with start or load pulsed at chosen edges, and pd high either for pd_periods edges from
  // pd_at or from pulse_at for pulse_width ns after the start edge; negative means never. The synchronised
  // flag abandons the search stages edges after the first edge past the rise, unless done has risen by then,
  // and the search starts again wake_periods after the edge that lies stages edges past the fall.
  task automatic search(input real offset, input int start_at = -1, input int load_at = -1,
                        input logic [5:0] load_code = 6'b010101, input int pd_at = -1, input int pd_periods = 0,
                        input real pulse_at = -1.0, input real pulse_width = 0.0);
    logic [5:0] result = expected_code(offset);
    bit powered_down = pd_at >= 0 || pulse_at >= 0.0;
    real rise = pulse_at >= 0.0 ? pulse_at : (pd_at - 0.5) * PERIOD;
    real fall = pulse_at >= 0.0 ? pulse_at + pulse_width : rise + pd_periods * PERIOD;
    int abandon_at = edge_after(rise) + stages;
    bit abandoned = powered_down && abandon_at <= search_periods;
    int restart = abandoned ? edge_after(fall) + stages + wake_periods : 0;
    // After a pulse that comes too late to abandon the search the output still wakes up, so the next case waits
    int after = powered_down && !abandoned ? wake_periods : 0;
    string miss = "";
    logic [8:0] seen, wanted;
    string label = $sformatf("search from %0.2f LSB", offset);
    if (start_at >= 0)
      label = {label, $sformatf(" with start at period %0d", start_at)};
    if (load_at >= 0)
      label = {label, $sformatf(" with load at period %0d", load_at)};
    if (pd_at >= 0)
      label = {label, $sformatf(" with pd high from period %0d for %0d periods", pd_at, pd_periods)};
    if (pulse_at >= 0.0)
      label = {label, $sformatf(" with pd high from %0.0f to %0.0f ns", pulse_at, pulse_at + pulse_width)};

    @(negedge clk);
    offset_lsb = offset;
    start = 1'b1;
    if (powered_down)
      fork
        begin
          #(PERIOD / 2.0 + rise);
          pd = 1'b1;
          #(fall - rise);
          pd = 1'b0;
        end
      join_none
    for (int n = 0; n <= restart + search_periods + 2 + after; n++) begin
      @(posedge clk);
      #1;
      seen = {trim, zero, code, done};
      if (!abandoned || n < abandon_at)
        wanted = expected_outputs(n, result);
      else if (n < restart)
        wanted = {1'b0, 1'b0, 6'b100000, 1'b0};
      else
        wanted = expected_outputs(n - restart, result);
      if (seen !== wanted && miss == "")
        miss = $sformatf("period %0d has trim zero code done %b %b %b %b, expected %b %b %b %b", n,
                         seen[8], seen[7], seen[6:1], seen[0], wanted[8], wanted[7], wanted[6:1], wanted[0]);
      @(negedge clk);
      start = n + 1 == start_at;
      load = n + 1 == load_at;
      code_in = load ? load_code : 6'b000000;
    end
    start = 1'b0;
    load = 1'b0;
    pd = 1'b0;

    check(code === result, $sformatf("%s ends on code %0d, expected %0d", label, code, result));
    check(miss == "", $sformatf("%s: %s", label, miss));
  endtask

  task automatic load_code(input logic [5:0] value);
    @(negedge clk);
    code_in = value;
    load = 1'b1;
    @(negedge clk);
    load = 1'b0;
    code_in = 6'b000000;
    check(code === value && done === 1'b1 && trim === 1'b0 && zero === 1'b0,
          $sformatf("load of %b gives code %b done %b", value, code, done));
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

  initial begin
    $timeformat(-9, 1, " ns", 1);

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

    // Searches over the range and around code steps
    foreach (offsets[i])
      search(offsets[i]);

    // Outputs hold in idle
    repeat (5) @(posedge clk);
    #1;
    check(code === 6'd0 && done === 1'b1 && trim === 1'b0 && zero === 1'b0, "outputs hold in idle after a search");

    // Start and load while busy are ignored
    search(3.3, 1);
    search(3.3, bit_periods + zero_periods + 1);
    search(-12.7, 6 * bit_periods + 1);
    search(-12.7, -1, 2);
    search(-12.7, -1, 6 * bit_periods + 1, 6'b111111);

    // Load while idle
    load_code(6'b010110);
    load_code(6'b101001);

    // A search after a load starts from the centre code
    search(-5.2);

    // Power-down in mid-search, in the discharge and at the start edge
    search(-12.7, -1, -1, , bit_periods + zero_periods + 1, 5);
    search(15.0, -1, -1, , 6 * bit_periods + 1, 1);
    search(7.7, -1, -1, , 0, 2);

    // Short pd pulses between two edges: in bit 4's compare window, over most of that period, in a follow
    // period, just after the start edge and just before the last decision
    search(-12.7, -1, -1, , -1, 0, 5.35 * PERIOD, 300.0);
    search(15.0, -1, -1, , -1, 0, 5.1 * PERIOD, 800.0);
    search(7.7, -1, -1, , -1, 0, 8.35 * PERIOD, 300.0);
    search(30.49, -1, -1, , -1, 0, 0.65 * PERIOD, 300.0);
    search(-0.49, -1, -1, , -1, 0, (6 * bit_periods - 0.65) * PERIOD, 300.0);

    // Short pd pulses over a rising edge, in a compare window and in the discharge
    search(-20.3, -1, -1, , -1, 0, (2 * bit_periods + 1.85) * PERIOD, 300.0);
    search(3.3, -1, -1, , -1, 0, (6 * bit_periods + 0.85) * PERIOD, 300.0);

    // Start and load while the search waits for the wake-up are ignored
    search(-20.3, 4 * bit_periods + 60, -1, , 4 * bit_periods + 2, 40);
    search(-0.49, -1, 30, 6'b111111, 10, 20);

    // Power-down in idle keeps the code and done
    pd_pulse(10);
    repeat (wake_periods + 2) @(posedge clk);
    #1;
    check(code === expected_code(-0.49) && done === 1'b1 && trim === 1'b0 && zero === 1'b0,
          $sformatf("pd in idle leaves code %b done %b trim %b zero %b", code, done, trim, zero));

    // So does a short pulse between two edges
    pd_pulse(0, 300.0);
    repeat (wake_periods + 2) @(posedge clk);
    #1;
    check(code === expected_code(-0.49) && done === 1'b1 && trim === 1'b0 && zero === 1'b0,
          $sformatf("short pd in idle leaves code %b done %b trim %b zero %b", code, done, trim, zero));

    // Reset in mid-search
    @(negedge clk);
    offset_lsb = 9.9;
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
    search(9.9);

    // A reset between a short pd pulse and the next edge clears the flag, so a search right after it runs
    // without the wait. The comparator's wake-up jump is cleared after that edge, as only the logic is
    // checked here.
    pd_pulse(0, 300.0);
    #20;
    rst_n = 1'b0;
    #20;
    rst_n = 1'b1;
    @(posedge clk);
    #1;
    jump_left = 0;
    search(-5.2);

    $display("%0d passed, %0d failed", passed, failed);
    // Icarus prints nothing on either call, so the summary stays the last line
    if (failed != 0)
      $finish_and_return(1);
    $finish(0);
  end

endmodule
