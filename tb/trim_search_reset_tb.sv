`timescale 1ns/1ps

// Reset test of trim_search in Icarus, with every input unknown in one copy and driven in another
module trim_search_reset_tb;

  localparam real PERIOD = 1000.0;

  logic rst_n;
  int unknowns = 0;
  int mismatches = 0;
  int passed = 0;

  // Inputs left unknown
  logic clk_floating, start_floating, load_floating, dec_floating, pd_floating;
  logic [5:0] code_in_floating;
  logic trim_floating, zero_floating, done_floating;
  logic [5:0] code_floating;

  // Inputs driven from time 0, start, load and pd asserted
  logic clk_driven = 1'b0;
  logic start_driven = 1'b1;
  logic load_driven = 1'b1;
  logic dec_driven = 1'b1;
  logic pd_driven = 1'b1;
  logic [5:0] code_in_driven = 6'b010101;
  logic trim_driven, zero_driven, done_driven;
  logic [5:0] code_driven;

  trim_search floating (.clk(clk_floating), .rst_n, .start(start_floating), .load(load_floating),
                        .code_in(code_in_floating), .dec(dec_floating), .pd(pd_floating), .trim(trim_floating),
                        .zero(zero_floating), .code(code_floating), .done(done_floating));

  trim_search driven (.clk(clk_driven), .rst_n, .start(start_driven), .load(load_driven),
                      .code_in(code_in_driven), .dec(dec_driven), .pd(pd_driven), .trim(trim_driven),
                      .zero(zero_driven), .code(code_driven), .done(done_driven));

  always #(PERIOD / 2) clk_driven = ~clk_driven;

  // The floating copy's clock follows once it has been given a value
  always @(clk_driven)
    if (clk_floating !== 1'bx)
      clk_floating = clk_driven;

  // Each output on its own, because Icarus 13 misreads $isunknown on a concatenation
  task automatic check_output(input string name, input logic [5:0] value, input logic [5:0] reset_value);
    if (^value === 1'bx) begin
      unknowns++;
      $display("UNKNOWN at %0t: %s is %0b", $time, name, value);
    end else if (value !== reset_value) begin
      mismatches++;
      $display("FAIL at %0t: %s is %0b, reset value %0b", $time, name, value, reset_value);
    end else
      passed++;
  endtask

  task automatic check_copy(input string when, input string copy, input logic trim, zero,
                            input logic [5:0] code, input logic done);
    check_output({copy, " trim ", when}, 6'(trim), 6'b0);
    check_output({copy, " zero ", when}, 6'(zero), 6'b0);
    check_output({copy, " code ", when}, code, 6'b100000);
    check_output({copy, " done ", when}, 6'(done), 6'b0);
  endtask

  task automatic check_both(input string when);
    check_copy(when, "floating", trim_floating, zero_floating, code_floating, done_floating);
    check_copy(when, "driven", trim_driven, zero_driven, code_driven, done_driven);
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // Assert the reset with a nonblocking update at time 0, so both copies already wait on its edge
    rst_n <= 1'b0;
    #1;
    check_both("at 1 ns in reset");
    repeat (3) @(negedge clk_driven);
    check_both("in reset after three clock edges");

    // Inputs idle and clocked before the release, pd left high in the driven copy
    clk_floating = 1'b0;
    start_floating = 1'b0;
    load_floating = 1'b0;
    dec_floating = 1'b0;
    pd_floating = 1'b0;
    code_in_floating = 6'b000000;
    start_driven = 1'b0;
    load_driven = 1'b0;
    repeat (2) @(negedge clk_driven);
    check_both("in reset with idle inputs");
    rst_n = 1'b1;
    #1;
    check_both("just after release");
    repeat (4) @(negedge clk_driven);
    check_both("four periods after release");

    $display("reset_unknowns = %0d", unknowns);
    $display("reset_mismatches = %0d", mismatches);
    $display("%0d passed, %0d failed", passed, unknowns + mismatches);
    $finish;
  end

endmodule
