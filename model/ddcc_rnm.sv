`timescale 1ns / 1ps

// One DDCC as its closed loop: x follows y1 - y2 + y3 through the closed-loop large-signal transfers
// from y1 - y2 and from y3 and 1 / (1 + s / (2 pi BANDWIDTH) + (s / (2 pi RESONANCE))^2), with no
// second term where RESONANCE is zero, and z copies the current that leaves x through a low-pass of tau_z.
module ddcc_rnm #(
    parameter real TRACK_Y1 = 1.0,
    parameter real TRACK_Y2 = 1.0,
    parameter real TRACK_Y3 = 1.0,
    parameter real BANDWIDTH = 50.0e3,
    parameter real RESONANCE = 0.0,
    parameter real OFFSET = 0.0,
    parameter real Z_GAIN = 0.0,
    parameter real C_COPY = 0.0,
    parameter real COPY_ERROR = 0.0,
    parameter real PAIR_FIRST = -0.4,
    parameter real PAIR_STEP = 0.025,
    parameter real PAIR_A [0:32] = '{33{0.0}},
    parameter real PAIR_B [0:32] = '{33{0.0}},
    parameter real STEP = 10.0e-9
) (
    input  logic tick,
    input  logic enable,
    input  real  vdd,
    input  real  vss,
    input  real  y1,
    input  real  y2,
    input  real  y3,
    input  real  vx,
    input  real  ix,
    input  real  tau_z,
    output real  vdrive,
    output real  iz
);

  localparam int  POINTS = 33;
  localparam real PI = 3.14159265358979323846;
  localparam real FIRST = 1.0 / (2.0 * PI * BANDWIDTH);
  localparam real SECOND = RESONANCE > 0.0 ? 1.0 / ((2.0 * PI * RESONANCE) * (2.0 * PI * RESONANCE)) : 0.0;

  // one step of (x - goal, dx/dt) for a goal held over the step
  function automatic real transition(input bit row, input bit column);
    real sigma, mu, p1, p2, e1, e2, decay, c, sh, e00, e01, e10, e11;
    if (SECOND == 0.0) return (!row && !column) ? $exp(-STEP / FIRST) : 0.0;
    sigma = -FIRST / (2.0 * SECOND);
    mu = sigma * sigma - 1.0 / SECOND;
    if (mu > 0.0 && $sqrt(mu) * STEP > 1.0e-6) begin
      // two real poles, written so that a stiff one decays to zero instead of overflowing
      p1 = sigma + $sqrt(mu);
      p2 = sigma - $sqrt(mu);
      e1 = $exp(p1 * STEP);
      e2 = $exp(p2 * STEP);
      e00 = (-p2 * e1 + p1 * e2) / (p1 - p2);
      e01 = (e1 - e2) / (p1 - p2);
      e10 = (e2 - e1) / (SECOND * (p1 - p2));
      e11 = ((-FIRST / SECOND - p2) * e1 - (-FIRST / SECOND - p1) * e2) / (p1 - p2);
    end else begin
      decay = $exp(sigma * STEP);
      c = mu < 0.0 ? $cos($sqrt(-mu) * STEP) : 1.0;
      sh = mu < 0.0 ? $sin($sqrt(-mu) * STEP) / $sqrt(-mu) : STEP;
      e00 = decay * (c - sigma * sh);
      e01 = decay * sh;
      e10 = -decay * sh / SECOND;
      e11 = decay * (c - sigma * sh - sh * FIRST / SECOND);
    end
    return row ? (column ? e11 : e10) : (column ? e01 : e00);
  endfunction

  localparam real T00 = transition(1'b0, 1'b0);
  localparam real T01 = transition(1'b0, 1'b1);
  localparam real T10 = transition(1'b1, 1'b0);
  localparam real T11 = transition(1'b1, 1'b1);

  // closed-loop transfer from one input, volts of equivalent input, extended along its end segments
  function automatic real shape(input real points[0:POINTS-1], input real value);
    real position;
    int  index;
    position = (value - PAIR_FIRST) / PAIR_STEP;
    index = $rtoi(position < 0.0 ? 0.0 : position);
    if (index > POINTS - 2) index = POINTS - 2;
    return points[index] + (position - index) * (points[index+1] - points[index]);
  endfunction

  // where the loop settles, within the rails
  function automatic real target(input real a, input real b, input real c, input real supply, input real ground);
    real reference, value;
    reference = 0.5 * (supply + ground);
    value = reference + TRACK_Y3 * shape(PAIR_B, c - reference)
            + 0.5 * (TRACK_Y1 + TRACK_Y2) * shape(PAIR_A, a - b)
            + (TRACK_Y1 - TRACK_Y2) * (0.5 * (a + b) - reference) + OFFSET;
    if (value > supply) value = supply;
    if (value < ground) value = ground;
    return value;
  endfunction

  real state_x, slope_x, state_z, vx_last, tau_last, decay_last;
  bit  started;

  always @(tick) begin : update
    automatic real goal = enable ? target(y1, y2, y3, vdd, vss) : vss;
    automatic real error_x = state_x - goal;
    automatic real copied, decay;
    if (!started) begin
      state_x <= 0.5 * (vdd + vss);
      slope_x <= 0.0;
      state_z <= 0.0;
      tau_last <= -1.0;
      decay_last <= 0.0;
      vdrive <= 0.5 * (vdd + vss);
      iz <= 0.0;
      started <= 1'b1;
    end else begin
      state_x <= goal + T00 * error_x + T01 * slope_x;
      slope_x <= T10 * error_x + T11 * slope_x;
      vdrive <= goal + T00 * error_x + T01 * slope_x;

      // z copies the line current and the current into the Miller capacitance and the x node
      copied = enable ? Z_GAIN * (ix + C_COPY * (vx - vx_last) / STEP) + COPY_ERROR : 0.0;
      decay = tau_z == tau_last ? decay_last : (tau_z > 0.0 ? $exp(-STEP / tau_z) : 0.0);
      state_z <= copied + (state_z - copied) * decay;
      iz <= copied + (state_z - copied) * decay;
      tau_last <= tau_z;
      decay_last <= decay;
    end
    vx_last <= vx;
  end

endmodule
