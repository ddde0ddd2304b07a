`timescale 1ns/1ps

// Real-number model of the spelt-whip macro. In normal mode the whip EMF sees a gain of -GAIN with
// the Rf Cf corner below the band and one closed-loop pole above it, around vref plus the trimmed
// offset. In trim mode the amplifier settles as a follower while zero is high and integrates its
// offset open loop while zero is low, and the latch samples out against vref on every rising clock.
module spelt_whip_model #(
  parameter real VDD = 1.8,
  parameter real GAIN = 1.997,
  parameter real F_POLE_HZ = 61.0e6,
  parameter real F_LOW_HZ = 39.3e3,
  parameter real OUT_LOW = 0.037,
  parameter real OUT_HIGH = 1.8,
  parameter real VOS_V = 0.28e-3,
  parameter real LSB_V = 0.565e-3,
  parameter real SHIFT_LSB = 0.5,
  parameter real TAU_FOLLOW_S = 53.0e-9,
  parameter real TAU_INTEGRATE_S = 1.24e-9,
  parameter real A0 = 12.5e3,          // V/V
  parameter real STEP_NS = 1.0
) (
  input  real  emf,
  input  real  offset,
  input  logic clk, trim, zero,
  input  logic [5:0] code,
  output real  out,
  output real  vref,
  output logic dec);

  localparam real PI = 3.141592653589793;
  localparam real STEP_S = STEP_NS * 1.0e-9;

  // decay per step of each pole
  localparam real KEEP_LOW = $exp(-2.0 * PI * F_LOW_HZ * STEP_S);
  localparam real KEEP_POLE = $exp(-2.0 * PI * F_POLE_HZ * STEP_S);
  localparam real KEEP_FOLLOW = $exp(-STEP_S / TAU_FOLLOW_S);
  localparam real KEEP_INTEGRATE = $exp(-STEP_S / (A0 * TAU_INTEGRATE_S));

  typedef enum {NORMAL, FOLLOW, DECIDE} mode_t;

  mode_t mode, last_mode;
  real vos;       // input offset, trim and bench offset
  real held;      // Cf charge in normal mode, as output volts
  real target;
  real emf_last;

  assign vref = VDD / 2.0;

  // input offset, a higher code raising out
  assign vos = VOS_V + offset + ($itor(code) - 31.5 - (trim === 1'b1 ? SHIFT_LSB : 0.0)) * LSB_V;

  assign mode = zero === 1'b1 ? FOLLOW : trim === 1'b1 ? DECIDE : NORMAL;

  initial begin
    out = VDD / 2.0 + VOS_V;
    held = 0.0;
    emf_last = 0.0;
    last_mode = NORMAL;
    dec = 1'b0;
  end

  always #(STEP_NS) begin
    case (mode)

      // out = vref + vos - GAIN * s/(s + w_low) * emf, then the closed-loop pole.
      // On entry, held takes over the charge that out leaves on Cf, which Rf then drains.
      NORMAL: begin
        if (last_mode != NORMAL)
          held = out - vref - vos;
        held = KEEP_LOW * held - GAIN * (emf - emf_last);
        target = vref + vos + held;
        out = target + KEEP_POLE * (out - target);
      end

      // follower through the reset path
      FOLLOW: begin
        target = vref + vos;
        out = target + KEEP_FOLLOW * (out - target);
      end

      // open loop, d(out)/dt = vos/tau at first, A0 vos at the end
      DECIDE: begin
        target = vref + A0 * vos;
        out = target + KEEP_INTEGRATE * (out - target);
      end

    endcase

    // rails
    if (out > OUT_HIGH)
      out = OUT_HIGH;
    if (out < OUT_LOW)
      out = OUT_LOW;

    emf_last = emf;
    last_mode = mode;
  end

  // StrongARM latch, clocked in trim mode only
  always @(posedge clk)
    if (trim === 1'b1)
      dec <= out > vref;

endmodule
