`timescale 1ns / 1ps

// An rppd line of SECTIONS equal sections with its body capacitance spread along it, driven at
// end a through the closed-loop output impedance of its DDCC (R_SOURCE in series with L_SOURCE
// parallel to R_PARALLEL) and held at end b. The sections are stiff against the step, so every
// step is a backward Euler solve of the whole line.
module rppd_line_rnm #(
    parameter int  SECTIONS = 12,
    parameter real R_SOURCE = 1.0,
    parameter real L_SOURCE = 0.0,
    parameter real R_PARALLEL = 1.0e12,
    parameter real STEP = 10.0e-9
) (
    input  logic tick,
    input  real  r_line,
    input  real  c_line,
    input  real  vsource,
    input  real  vb,
    input  real  vrest,
    output real  va,
    output real  ia,
    output real  ib
);

  // source branch as a conductance behind the inductor's own current
  localparam real G_PARALLEL = L_SOURCE > 0.0 ? STEP / L_SOURCE + 1.0 / R_PARALLEL : 0.0;
  localparam real R_BRANCH = (R_SOURCE > 1.0 ? R_SOURCE : 1.0) + (L_SOURCE > 0.0 ? 1.0 / G_PARALLEL : 0.0);
  localparam real GS = 1.0 / R_BRANCH;

  real node[0:SECTIONS-1];
  real upper_kept[0:SECTIONS-1];
  real pivot_kept[0:SECTIONS-1];
  real r_kept, c_kept, inductor;
  bit  started;

  always @(tick) begin : line_step
    automatic real g = SECTIONS / r_line;
    automatic real c = c_line / SECTIONS / STEP;
    automatic real source = L_SOURCE > 0.0 ? vsource + inductor / G_PARALLEL : vsource;
    automatic real upper[0:SECTIONS-1];
    automatic real pivot[0:SECTIONS-1];
    automatic real right[0:SECTIONS-1];
    automatic real fresh[0:SECTIONS-1];
    automatic real branch;

    if (!started) begin
      for (int i = 0; i < SECTIONS; i++) node[i] <= vrest;
      inductor <= 0.0;
      va <= vrest;
      ia <= 0.0;
      ib <= 0.0;
      started <= 1'b1;
    end else begin
      // elimination factors change only with the code; node 0 is end a with half a section of body
      if (r_line != r_kept || c_line != c_kept) begin
        pivot[0] = 1.0 / (0.5 * c + GS + g);
        upper[0] = -g * pivot[0];
        for (int i = 1; i < SECTIONS; i++) begin
          pivot[i] = 1.0 / (c + 2.0 * g + g * upper[i-1]);
          upper[i] = -g * pivot[i];
        end
        pivot_kept <= pivot;
        upper_kept <= upper;
        r_kept <= r_line;
        c_kept <= c_line;
      end else begin
        pivot = pivot_kept;
        upper = upper_kept;
      end

      right[0] = (0.5 * c * node[0] + GS * source) * pivot[0];
      for (int i = 1; i < SECTIONS; i++)
        right[i] = (c * node[i] + g * right[i-1] + (i == SECTIONS - 1 ? g * vb : 0.0)) * pivot[i];
      fresh[SECTIONS-1] = right[SECTIONS-1];
      for (int i = SECTIONS - 2; i >= 0; i--) fresh[i] = right[i] - upper[i] * fresh[i+1];

      branch = GS * (source - fresh[0]);
      if (L_SOURCE > 0.0) inductor <= inductor + (branch - inductor) / G_PARALLEL * STEP / L_SOURCE;
      node <= fresh;
      va <= fresh[0];
      ia <= branch;
      ib <= g * (fresh[SECTIONS-1] - vb);
    end
  end

endmodule
