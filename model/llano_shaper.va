`include "constants.vams"
`include "disciplines.vams"

module llano_shaper_model(vdd, vss, pd, ib, out, clamp);
  inout vdd, vss, pd, ib, out, clamp;
  electrical vdd, vss, pd, ib, out, clamp;
  electrical dc, bp, lp, pole;

  // bandpass at ib_nom, from the ac bench
  parameter real f0 = 19.37e3 from (0:inf);
  parameter real q = 2.0 from (0:inf);
  parameter real zt = 4.71e6 from (0:inf);
  parameter real fp = 75.4e3 from (0:inf);
  parameter real polarity = 1 from [-1:1];

  // f0 follows I_B with this exponent, from the tune bench
  parameter real ib_nom = 40e-9 from (0:inf);
  parameter real alpha = 0.958 from (0:2];

  // mismatch of one part, relative offsets of f0 and Q
  parameter real df0 = 0 from (-1:inf);
  parameter real dq = 0 from (-1:inf);

  // input distortion, from the harmonics of the thd bench: a2 u^2 + a3 u^3 and
  // the time derivatives b2 d(u^2)/dt + b3 d(u^3)/dt, u in amperes
  parameter real a2 = 0;
  parameter real a3 = 0;
  parameter real b2 = 0;
  parameter real b3 = 0;

  // terminals
  parameter real v_pd = 0.5;
  parameter real r_in = 1e3 from (0:inf);
  parameter real r_ib = 10e6 from (0:inf);
  parameter real f_dc = 100 from (0:inf);
  parameter real out_low = 0.35;
  parameter real out_drop = 0.45;
  parameter real knee = 10e-3 from (0:inf);

  // state voltages are currents in units of i_unit
  localparam real i_unit = 100e-9;

  real i_ph, i_b, w0, q_eff, u, square, cube, drive, v_mid, v_high, v_lin, v_held, x, hold;

  analog function real softplus;
    input t;
    real t;
    begin
      if (t > 0)
        softplus = t + ln(1 + exp(-t));
      else
        softplus = ln(1 + exp(t));
    end
  endfunction

  analog begin
    // photodiode node held at v_pd, I_B pin a resistor to vss
    I(pd, vss) <+ (V(pd, vss) - v_pd) / r_in;
    I(ib, vss) <+ V(ib, vss) / r_ib;
    i_ph = (v_pd - V(pd, vss)) / r_in;
    i_b = max(V(ib, vss) / r_ib, 1e-3 * ib_nom);

    w0 = `M_TWO_PI * f0 * (1 + df0) * pow(i_b / ib_nom, alpha);
    q_eff = q * (1 + dq);

    // signal part of the photocurrent
    I(dc) <+ ddt(V(dc)) / (`M_TWO_PI * f_dc) + V(dc) - i_ph / i_unit;
    u = i_ph / i_unit - V(dc);
    square = i_unit * u * u;
    cube = i_unit * i_unit * u * u * u;
    drive = u + a2 * square + a3 * cube;

    // two-integrator bandpass, peak gain q at w0
    I(bp) <+ ddt(V(bp)) / w0 - drive - ddt(b2 * square + b3 * cube) + V(bp) / q_eff + V(lp);
    I(lp) <+ ddt(V(lp)) / w0 - V(bp);

    // output stage pole
    I(pole) <+ ddt(V(pole)) / (`M_TWO_PI * fp) + V(pole) - V(bp) / q_eff;

    // output swing and clamp
    v_mid = V(vdd, vss) / 2;
    v_high = V(vdd, vss) - out_drop;
    v_lin = v_mid + polarity * zt * i_unit * V(pole);
    x = v_lin - knee * softplus((v_lin - v_high) / knee) + knee * softplus((out_low - v_lin) / knee);
    hold = 1 / (1 + exp(-(V(clamp, vss) - v_mid) / 20e-3));
    v_held = v_mid + (1 - hold) * (x - v_mid);
    V(out, vss) <+ v_held;
  end
endmodule
