`timescale 1ns/1ps

// Binary search for the offset trim code, in which the amplifier in trim mode is its own comparator.
// For each bit from the MSB down, the trial code is applied with zero high for ZERO periods, so the
// amplifier settles as a follower, then with zero low for SETTLE periods, after which a high latch decision
// clears the bit, and DISCHARGE periods with zero high empty the feedback capacitor before done rises.
// pd sets a flag at once, and the flag reaches the state only through a two-flop synchroniser, so a pulse of
// any length that rises before the last decision abandons the search by the done edge. The search then starts
// again from the MSB WAKE periods after the last edge that saw the synchronised flag, and so keeps no decision
// taken while the amplifier was off or waking up. In idle, load takes a stored code from code_in instead.
module trim_search #(parameter int ZERO = 1, parameter int SETTLE = 3, parameter int DISCHARGE = 2,
                     parameter int WAKE = 64)
  (input logic clk, rst_n, start, load, input logic [5:0] code_in, input logic dec, input logic pd,
   output logic trim, zero, output logic [5:0] code, output logic done);

  localparam int STEP = ZERO > SETTLE ? (ZERO > DISCHARGE ? ZERO : DISCHARGE) : (SETTLE > DISCHARGE ? SETTLE : DISCHARGE);
  localparam int LONGEST = WAKE > STEP ? WAKE : STEP;
  localparam int WIDTH = $clog2(LONGEST + 1);
  localparam int STAGES = 2;

  typedef enum logic [2:0] {IDLE, FOLLOW, COMPARE, DISCHARGING, WAKING} phase_t;

  phase_t phase;
  logic [WIDTH-1:0] count;
  logic [5:0] trial;
  logic [5:0] decided;
  logic capture;
  logic caught;
  logic [STAGES-1:0] seen;
  logic halt;

  // pd since the last edge
  // pd sets the flag without the clock, so a pulse between two edges is kept for the synchroniser. The
  // synthesis frontend takes one asynchronous load for each flop, so set and reset share one here, with the
  // reset winning, and the flow maps it to a set-reset flop. Icarus applies that load only when capture
  // rises, so a change of rst_n while pd is high reaches the flag at the next clock edge in simulation.
  assign capture = pd || !rst_n;

  always_ff @(posedge clk or posedge capture)
    if (capture)
      caught <= rst_n;
    else
      caught <= 1'b0;

  // Synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      seen <= '0;
    else
      seen <= {seen[STAGES-2:0], caught};

  // pd is asynchronous to clk and must not reach the state flops' D inputs, because an edge close to a pd
  // transition could then split phase into IDLE and store a partly reset code. Only the synchronised flag acts.
  assign halt = seen[STAGES-1];

  // A high decision means the output went above vref, so the code is too high
  assign decided = dec ? code & ~trial : code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= IDLE;
      count <= '0;
      trial <= '0;
      code <= 6'b100000;
      trim <= 1'b0;
      zero <= 1'b0;
      done <= 1'b0;
    end else if (halt && (phase != IDLE || start)) begin
      // Power-down abandons a search, or holds back one being started, and the wait restarts on every edge
      // until the synchronised flag is low, two edges after pd falls
      phase <= WAKING;
      count <= WIDTH'(WAKE - 1);
      trial <= 6'b100000;
      code <= 6'b100000;
      trim <= 1'b0;
      zero <= 1'b0;
      done <= 1'b0;
    end else
      case (phase)
        IDLE:
          if (start) begin
            phase <= FOLLOW;
            count <= WIDTH'(ZERO - 1);
            trial <= 6'b100000;
            code <= 6'b100000;
            trim <= 1'b1;
            zero <= 1'b1;
            done <= 1'b0;
          end else if (load) begin
            code <= code_in;
            done <= 1'b1;
          end

        // The output can swing for tens of microseconds after pd falls, so the search waits it out
        WAKING:
          if (count != 0)
            count <= count - 1'b1;
          else begin
            phase <= FOLLOW;
            count <= WIDTH'(ZERO - 1);
            trim <= 1'b1;
            zero <= 1'b1;
          end

        FOLLOW:
          if (count != 0)
            count <= count - 1'b1;
          else begin
            phase <= COMPARE;
            count <= WIDTH'(SETTLE - 1);
            zero <= 1'b0;
          end

        // The latch decides on every rising edge, so dec here is the decision of the previous edge and
        // the amplifier has SETTLE - 1 periods to leave the threshold.
        COMPARE:
          if (count != 0)
            count <= count - 1'b1;
          else if (trial[0]) begin
            phase <= DISCHARGING;
            count <= WIDTH'(DISCHARGE - 1);
            code <= decided;
            trim <= 1'b0;
            zero <= 1'b1;
          end else begin
            phase <= FOLLOW;
            count <= WIDTH'(ZERO - 1);
            trial <= trial >> 1;
            code <= decided | (trial >> 1);
            zero <= 1'b1;
          end

        DISCHARGING:
          if (count != 0)
            count <= count - 1'b1;
          else begin
            phase <= IDLE;
            zero <= 1'b0;
            done <= 1'b1;
          end
      endcase

endmodule
