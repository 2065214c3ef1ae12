`include "disciplines.vams"
`include "constants.vams"

// Cell c of section s adds its conductance, scaled by its on-resistance mismatch d, while it is active.
`define CELL(s, c, d) if (m[s] > c + 0.5) conductance[s] = conductance[s] + 1 / (1 + d);

module combiner_envelope(code, vdd, vss, amp, phase, pout);
input code;
inout vdd, vss;
output amp, phase, pout;
electrical code, vdd, vss, amp, phase, pout;

// SECTION STATES (fitted per corner): at the fundamental on the primary ends, U = V VDDI - Z I - W conj(I)
// with m cells active; V per volt of VDDI, Z and W in ohm. The primary current at the switching
// edges moves them, and that current is a real projection of I, so the law holds a term in conj(I).
(* type="instance" *) parameter real v_re_1 = 1.2, v_im_1 = 0.0, r_1 = 200, x_1 = 0.0, w_re_1 = 0.0, w_im_1 = 0.0;
(* type="instance" *) parameter real v_re_2 = 1.2, v_im_2 = 0.0, r_2 = 100, x_2 = 0.0, w_re_2 = 0.0, w_im_2 = 0.0;
(* type="instance" *) parameter real v_re_3 = 1.2, v_im_3 = 0.0, r_3 = 66.6667, x_3 = 0.0, w_re_3 = 0.0, w_im_3 = 0.0;
(* type="instance" *) parameter real v_re_4 = 1.2, v_im_4 = 0.0, r_4 = 50, x_4 = 0.0, w_re_4 = 0.0, w_im_4 = 0.0;
(* type="instance" *) parameter real v_re_5 = 1.2, v_im_5 = 0.0, r_5 = 40, x_5 = 0.0, w_re_5 = 0.0, w_im_5 = 0.0;
(* type="instance" *) parameter real v_re_6 = 1.2, v_im_6 = 0.0, r_6 = 33.3333, x_6 = 0.0, w_re_6 = 0.0, w_im_6 = 0.0;
(* type="instance" *) parameter real v_re_7 = 1.2, v_im_7 = 0.0, r_7 = 28.5714, x_7 = 0.0, w_re_7 = 0.0, w_im_7 = 0.0;
(* type="instance" *) parameter real v_re_8 = 1.2, v_im_8 = 0.0, r_8 = 25, x_8 = 0.0, w_re_8 = 0.0, w_im_8 = 0.0;
(* type="instance" *) parameter real r_off = 6.0, x_off = 0.0;   // an off section, ohm

// OVERHEADS (fitted at VDDI = vddi_fit, scaled with VDDI squared)
(* type="instance" *) parameter real p_cell = 1.5e-3;     // per active cell, W
(* type="instance" *) parameter real p_section = 2.0e-3;  // per active section, W
(* type="instance" *) parameter real p_off = 0.1e-3;      // per off section, W
(* type="instance" *) parameter real p_fixed = 4.0e-3;    // LO buffer, detector, decap, W
(* type="instance" *) parameter real vddi_fit = 1.8 from (0.0:inf);
(* type="instance" *) parameter real r_header = 0.4 from [0.0:inf);

// TRANSFORMER (xfmr4) AND LOAD
(* type="instance" *) parameter real f0 = 2.45e9 from (0.0:inf);
(* type="instance" *) parameter real lp = 10e-9 from (0.0:inf);
(* type="instance" *) parameter real ls = 2e-9 from (0.0:inf);
(* type="instance" *) parameter real k = 0.8 from (0.0:1.0);
(* type="instance" *) parameter real q = 10 from (0.0:inf);
(* type="instance" *) parameter real cb = 3e-12 from (0.0:inf);
(* type="instance" *) parameter real ct = 1e-12 from (0.0:inf);
(* type="instance" *) parameter real rl = 50 from (0.0:inf);

// UNIT-CELL ON-RESISTANCE MISMATCH (relative, section s, cell c)
(* type="instance" *) parameter real d_0_0 = 0.0, d_0_1 = 0.0, d_0_2 = 0.0, d_0_3 = 0.0, d_0_4 = 0.0, d_0_5 = 0.0, d_0_6 = 0.0, d_0_7 = 0.0;
(* type="instance" *) parameter real d_1_0 = 0.0, d_1_1 = 0.0, d_1_2 = 0.0, d_1_3 = 0.0, d_1_4 = 0.0, d_1_5 = 0.0, d_1_6 = 0.0, d_1_7 = 0.0;
(* type="instance" *) parameter real d_2_0 = 0.0, d_2_1 = 0.0, d_2_2 = 0.0, d_2_3 = 0.0, d_2_4 = 0.0, d_2_5 = 0.0, d_2_6 = 0.0, d_2_7 = 0.0;
(* type="instance" *) parameter real d_3_0 = 0.0, d_3_1 = 0.0, d_3_2 = 0.0, d_3_3 = 0.0, d_3_4 = 0.0, d_3_5 = 0.0, d_3_6 = 0.0, d_3_7 = 0.0;

real m[0:3], conductance[0:3];
real vt_re[0:3], vt_im[0:3], zs_re[0:3], zs_im[0:3], zt_re[0:3], zt_im[0:3], ws_re[0:3], ws_im[0:3], det[0:3];
integer s, n, code_n, sections_on, scaled;
real cells_on, mag2, w, mutual, zp_re, zp_im, zloop_re, zloop_im;
real sv_re, sv_im, sy_re, sy_im, sw_re, sw_im, num_re, num_im, il_re, il_im;
real alpha_re, alpha_im, beta_re, beta_im, gamma_re, gamma_im, e_re, e_im;
real is_re, is_im, p_stage, p_over, c_supply, vddi;

analog begin

  // CODE TO SECTION STATES (enable_mapper: active cells = code + 1)
  code_n = floor(V(code) + 0.5);
  if (code_n < 0)
    code_n = 0;
  if (code_n > 31)
    code_n = 31;
  sections_on = code_n / 8 + 1;
  scaled = 4 - sections_on;
  cells_on = 0.0;
  for (s = 0; s < 4; s = s + 1) begin
    if (s < scaled)
      m[s] = 0.0;
    else if (s == scaled)
      m[s] = code_n % 8 + 1.0;
    else
      m[s] = 8.0;
    cells_on = cells_on + m[s];
    conductance[s] = 0.0;
  end

  // ACTIVE CELLS, RELATIVE TO NOMINAL
  `CELL(0, 0, d_0_0)
  `CELL(0, 1, d_0_1)
  `CELL(0, 2, d_0_2)
  `CELL(0, 3, d_0_3)
  `CELL(0, 4, d_0_4)
  `CELL(0, 5, d_0_5)
  `CELL(0, 6, d_0_6)
  `CELL(0, 7, d_0_7)
  `CELL(1, 0, d_1_0)
  `CELL(1, 1, d_1_1)
  `CELL(1, 2, d_1_2)
  `CELL(1, 3, d_1_3)
  `CELL(1, 4, d_1_4)
  `CELL(1, 5, d_1_5)
  `CELL(1, 6, d_1_6)
  `CELL(1, 7, d_1_7)
  `CELL(2, 0, d_2_0)
  `CELL(2, 1, d_2_1)
  `CELL(2, 2, d_2_2)
  `CELL(2, 3, d_2_3)
  `CELL(2, 4, d_2_4)
  `CELL(2, 5, d_2_5)
  `CELL(2, 6, d_2_6)
  `CELL(2, 7, d_2_7)
  `CELL(3, 0, d_3_0)
  `CELL(3, 1, d_3_1)
  `CELL(3, 2, d_3_2)
  `CELL(3, 3, d_3_3)
  `CELL(3, 4, d_3_4)
  `CELL(3, 5, d_3_5)
  `CELL(3, 6, d_3_6)
  `CELL(3, 7, d_3_7)

  // SECTION SOURCES
  // The state's resistance scales with the active cells' mean mismatch; an off section is z_off alone.
  for (s = 0; s < 4; s = s + 1) begin
    if (m[s] > 0.5) begin
      n = floor(m[s] + 0.5);
      case (n)
        1: begin vt_re[s] = v_re_1; vt_im[s] = v_im_1; zs_re[s] = r_1; zs_im[s] = x_1; ws_re[s] = w_re_1; ws_im[s] = w_im_1; end
        2: begin vt_re[s] = v_re_2; vt_im[s] = v_im_2; zs_re[s] = r_2; zs_im[s] = x_2; ws_re[s] = w_re_2; ws_im[s] = w_im_2; end
        3: begin vt_re[s] = v_re_3; vt_im[s] = v_im_3; zs_re[s] = r_3; zs_im[s] = x_3; ws_re[s] = w_re_3; ws_im[s] = w_im_3; end
        4: begin vt_re[s] = v_re_4; vt_im[s] = v_im_4; zs_re[s] = r_4; zs_im[s] = x_4; ws_re[s] = w_re_4; ws_im[s] = w_im_4; end
        5: begin vt_re[s] = v_re_5; vt_im[s] = v_im_5; zs_re[s] = r_5; zs_im[s] = x_5; ws_re[s] = w_re_5; ws_im[s] = w_im_5; end
        6: begin vt_re[s] = v_re_6; vt_im[s] = v_im_6; zs_re[s] = r_6; zs_im[s] = x_6; ws_re[s] = w_re_6; ws_im[s] = w_im_6; end
        7: begin vt_re[s] = v_re_7; vt_im[s] = v_im_7; zs_re[s] = r_7; zs_im[s] = x_7; ws_re[s] = w_re_7; ws_im[s] = w_im_7; end
        8: begin vt_re[s] = v_re_8; vt_im[s] = v_im_8; zs_re[s] = r_8; zs_im[s] = x_8; ws_re[s] = w_re_8; ws_im[s] = w_im_8; end
      endcase
      zs_re[s] = zs_re[s] * m[s] / conductance[s];
    end else begin
      vt_re[s] = 0.0;
      vt_im[s] = 0.0;
      zs_re[s] = r_off;
      zs_im[s] = x_off;
      ws_re[s] = 0.0;
      ws_im[s] = 0.0;
    end
  end

  // NETWORK
  w = 2 * `M_PI * f0;
  mutual = k * sqrt(lp * ls);
  zp_re = w * lp / q;
  zp_im = w * lp - 1 / (w * cb);
  zloop_re = 4 * w * ls / q + rl;
  zloop_im = 4 * w * ls - 1 / (w * ct);

  // Per section, Zt I + W conj(I) = E with Zt = Z + Z_primary and the EMF E = V - j w M I_L, so
  // I = (conj(Zt) E - W conj(E)) / det with det = |Zt|^2 - |W|^2. Sums over the sections:
  // A = sum((conj(Zt) V - W conj(V)) / det), P = sum(conj(Zt) / det), Q = sum(W / det)
  sv_re = 0; sv_im = 0; sy_re = 0; sy_im = 0; sw_re = 0; sw_im = 0;
  for (s = 0; s < 4; s = s + 1) begin
    zt_re[s] = zs_re[s] + zp_re;
    zt_im[s] = zs_im[s] + zp_im;
    det[s] = zt_re[s] * zt_re[s] + zt_im[s] * zt_im[s] - ws_re[s] * ws_re[s] - ws_im[s] * ws_im[s];
    sv_re = sv_re + (zt_re[s] * vt_re[s] + zt_im[s] * vt_im[s] - ws_re[s] * vt_re[s] - ws_im[s] * vt_im[s]) / det[s];
    sv_im = sv_im + (zt_re[s] * vt_im[s] - zt_im[s] * vt_re[s] + ws_re[s] * vt_im[s] - ws_im[s] * vt_re[s]) / det[s];
    sy_re = sy_re + zt_re[s] / det[s];
    sy_im = sy_im - zt_im[s] / det[s];
    sw_re = sw_re + ws_re[s] / det[s];
    sw_im = sw_im + ws_im[s] / det[s];
  end

  // loop: Z_loop I_L + j w M sum(I_s) = 0, so alpha I_L + beta conj(I_L) = gamma with
  // alpha = Z_loop + (w M)^2 P, beta = (w M)^2 Q, gamma = -j w M A (per volt of VDDI)
  alpha_re = zloop_re + w * w * mutual * mutual * sy_re;
  alpha_im = zloop_im + w * w * mutual * mutual * sy_im;
  beta_re = w * w * mutual * mutual * sw_re;
  beta_im = w * w * mutual * mutual * sw_im;
  gamma_re = w * mutual * sv_im;
  gamma_im = -w * mutual * sv_re;

  // I_L = (conj(alpha) gamma - beta conj(gamma)) / (|alpha|^2 - |beta|^2)
  num_re = alpha_re * gamma_re + alpha_im * gamma_im - beta_re * gamma_re - beta_im * gamma_im;
  num_im = alpha_re * gamma_im - alpha_im * gamma_re + beta_re * gamma_im - beta_im * gamma_re;
  mag2 = alpha_re * alpha_re + alpha_im * alpha_im - beta_re * beta_re - beta_im * beta_im;
  il_re = num_re / mag2;
  il_im = num_im / mag2;

  // power the sources give per VDDI^2: P = Re(V_s conj(I_s)) / 2
  p_stage = 0;
  for (s = 0; s < 4; s = s + 1) begin
    e_re = vt_re[s] + w * mutual * il_im;
    e_im = vt_im[s] - w * mutual * il_re;
    is_re = (zt_re[s] * e_re + zt_im[s] * e_im - ws_re[s] * e_re - ws_im[s] * e_im) / det[s];
    is_im = (zt_re[s] * e_im - zt_im[s] * e_re + ws_re[s] * e_im - ws_im[s] * e_re) / det[s];
    p_stage = p_stage + (vt_re[s] * is_re + vt_im[s] * is_im) / 2;
  end

  // SUPPLY: the VDDI draw is c VDDI^2, so the header leaves VDDI = V(vdd) / (1 + r_header c)
  p_over = (cells_on * p_cell + sections_on * p_section + (4 - sections_on) * p_off + p_fixed) / (vddi_fit * vddi_fit);
  c_supply = p_stage + p_over;
  vddi = V(vdd, vss) / (1 + r_header * c_supply);
  I(vdd, vss) <+ vddi * c_supply;

  // OUTPUTS: fundamental amplitude at RFOUT (V), its phase against the LO (deg), its power (W)
  V(amp) <+ rl * vddi * sqrt(il_re * il_re + il_im * il_im);
  V(phase) <+ atan2(il_im, il_re) * 180 / `M_PI;
  V(pout) <+ rl * vddi * vddi * (il_re * il_re + il_im * il_im) / 2;
end
endmodule
