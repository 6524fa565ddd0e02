// small-signal and dc model of the double-feedback balun core, with its trim

`include "constants.vams"
`include "disciplines.vams"

module lna_model(vdd, vss, rfin, outp, outn, trim4, trim3, trim2, trim1, trim0, centre);
  inout vdd, vss, rfin, outp, outn;
  input trim4, trim3, trim2, trim1, trim0, centre;
  electrical vdd, vss, rfin, outp, outn, trim4, trim3, trim2, trim1, trim0, centre;
  electrical vb_cg, g2, d2, vb_casc, g3, g4;

  // operating point at code 10000 with the half unit dumped
  parameter real vdd_op = 1.2 from (0:inf);
  parameter real v_rfin = 0.3;
  parameter real v_outp = 0.8;
  parameter real v_outn = 0.8;
  parameter real v_cg = 0.9;
  parameter real v_g2 = 0.5;
  parameter real v_d2 = 0.3;
  parameter real v_casc = 0.9;
  parameter real vsg3 = 0.3;
  parameter real vsg4 = 0.3;

  // cg device, its rppd sink and the output conductance of its gate bias
  parameter real gm1 = 18m from [0:inf);
  parameter real gmb1 = 2m from [0:inf);
  parameter real gds1 = 1m from [0:inf);
  parameter real kgg_1 = 0;
  parameter real kgd_1 = 0;
  parameter real kdd_1 = 0;
  parameter real kggg_1 = 0;
  parameter real kggd_1 = 0;
  parameter real kgdd_1 = 0;
  parameter real kddd_1 = 0;
  parameter real sid1 = 0 from [0:inf);
  parameter real sfl1 = 0 from [0:inf);
  parameter real g5 = 3.5m from (0:inf);
  parameter real g_cg = 1m from (0:inf);

  // cs device, its cascode and their gate biases
  parameter real gm2 = 78m from [0:inf);
  parameter real gds2 = 7m from [0:inf);
  parameter real kgg_2 = 0;
  parameter real kggg_2 = 0;
  parameter real sid2 = 0 from [0:inf);
  parameter real sfl2 = 0 from [0:inf);
  parameter real g_rg2 = 0.4m from (0:inf);
  parameter real gm2c = 60m from [0:inf);
  parameter real gmb2c = 6m from [0:inf);
  parameter real gds2c = 3m from [0:inf);
  parameter real kgg_2c = 0;
  parameter real kgd_2c = 0;
  parameter real kdd_2c = 0;
  parameter real kggg_2c = 0;
  parameter real kggd_2c = 0;
  parameter real kgdd_2c = 0;
  parameter real kddd_2c = 0;
  parameter real sid2c = 0 from [0:inf);
  parameter real g_casc = 1m from (0:inf);

  // loads: triode pmos with its rppd, gate bias rb
  parameter real gm3 = 1m from [0:inf);
  parameter real gds3 = 1m from [0:inf);
  parameter real kgg_3 = 0;
  parameter real kgd_3 = 0;
  parameter real kdd_3 = 0;
  parameter real kggg_3 = 0;
  parameter real kggd_3 = 0;
  parameter real kgdd_3 = 0;
  parameter real kddd_3 = 0;
  parameter real sid3 = 0 from [0:inf);
  parameter real sfl3 = 0 from [0:inf);
  parameter real g_rp3 = 2.5m from (0:inf);
  parameter real g_rb3 = 50u from (0:inf);
  parameter real gm4 = 5m from [0:inf);
  parameter real gds4 = 3m from [0:inf);
  parameter real kgg_4 = 0;
  parameter real kgd_4 = 0;
  parameter real kdd_4 = 0;
  parameter real kggg_4 = 0;
  parameter real kggd_4 = 0;
  parameter real kgdd_4 = 0;
  parameter real kddd_4 = 0;
  parameter real sid4 = 0 from [0:inf);
  parameter real sfl4 = 0 from [0:inf);
  parameter real g_rp4 = 14m from (0:inf);
  parameter real g_rb4 = 50u from (0:inf);

  // capacitances to vss and between nodes
  parameter real c_rfin = 1p from [0:inf);
  parameter real c_vb_cg = 4p from [0:inf);
  parameter real c_g2 = 1p from [0:inf);
  parameter real c_d2 = 0.5p from [0:inf);
  parameter real c_vb_casc = 1.5p from [0:inf);
  parameter real c_outp = 100f from [0:inf);
  parameter real c_outn = 500f from [0:inf);
  parameter real c_g3 = 10f from [0:inf);
  parameter real c_g4 = 30f from [0:inf);
  parameter real c_in = 10p from [0:inf);
  parameter real c_c3 = 1p from [0:inf);
  parameter real c_c4 = 1p from [0:inf);
  parameter real c_gs1 = 0.2p from [0:inf);
  parameter real c_gd1 = 0.1p from [0:inf);
  parameter real c_gd2 = 0.3p from [0:inf);
  parameter real c_gs2c = 0.2p from [0:inf);
  parameter real c_gd2c = 0.1p from [0:inf);
  parameter real c_gd3 = 5f from [0:inf);
  parameter real c_gd4 = 15f from [0:inf);
  parameter real c_rfin_outp = 0 from [0:inf);
  parameter real c_outp_outn = 0 from [0:inf);

  // steps of vb_cs for each kept bit and for the half unit
  parameter real dv4 = 0;
  parameter real dv3 = 0;
  parameter real dv2 = 0;
  parameter real dv1 = 0;
  parameter real dv0 = 0;
  parameter real dv_half = 0;

  // drive past which the polynomial terms stop growing
  parameter real limit = 0.3 from (0:inf);

  real supply, kt4, shift, u1, v1, u2, u2c, v2c, u3, v3, u4, v4;

  // second and third order terms of a drain current in its gate drive u and drain drive v
  analog function real bend;
    input u, v, kgg, kgd, kdd, kggg, kggd, kgdd, kddd;
    real u, v, kgg, kgd, kdd, kggg, kggd, kgdd, kddd;
    begin
      bend = kgg * u * u + kgd * u * v + kdd * v * v
           + kggg * u * u * u + kggd * u * u * v + kgdd * u * v * v + kddd * v * v * v;
    end
  endfunction

  // a drive taken through a soft limit; the eighth power keeps the knee sharp, so the drive is changed
  // by under 1 % up to 0.6 of the limit
  analog function real soft;
    input x, span;
    real x, span, r;
    begin
      r = (x / span) * (x / span);
      soft = x / pow(1 + r * r * r * r, 0.125);
    end
  endfunction

  analog begin
    supply = max(V(vdd, vss), 0.1);
    kt4 = 4 * `P_K * $temperature;

    // trim: the units enter the cs replica as the complement of the code
    shift = dv4 * (1 - V(trim4, vss) / supply) - dv3 * V(trim3, vss) / supply - dv2 * V(trim2, vss) / supply
          - dv1 * V(trim1, vss) / supply - dv0 * V(trim0, vss) / supply + dv_half * (1 - V(centre, vss) / supply);

    // the polynomial terms are taken through a soft limit, which stops them from making a second dc
    // solution far from the operating point. u is the gate drive (vgs or vsg), v the drain drive
    // (vds or vsd), each about its operating point.

    // cg device and the bias of its gate
    u1 = soft(V(vb_cg, rfin) - (v_cg - v_rfin), limit);
    v1 = soft(V(outp, rfin) - (v_outp - v_rfin), limit);
    I(outp, rfin) <+ gm1 * V(vb_cg, rfin) - gm1 * (v_cg - v_rfin) - gmb1 * (V(rfin, vss) - v_rfin)
                   + gds1 * (V(outp, rfin) - (v_outp - v_rfin)) + bend(u1, v1, kgg_1, kgd_1, kdd_1, kggg_1, kggd_1, kgdd_1, kddd_1);
    I(outp, rfin) <+ white_noise(sid1, "m1") + flicker_noise(sfl1, 1, "m1_flicker");
    I(vb_cg, vss) <+ g_cg * (V(vb_cg, vss) - v_cg);

    // sink
    I(rfin, vss) <+ g5 * (V(rfin, vss) - v_rfin) + white_noise(kt4 * g5, "r5");

    // cs device, driven through cin and biased through rg2
    u2 = soft(V(g2, vss) - v_g2 - shift, limit);
    I(d2, vss) <+ gm2 * (V(g2, vss) - v_g2) + kgg_2 * u2 * u2 + kggg_2 * u2 * u2 * u2 + gds2 * (V(d2, vss) - v_d2);
    I(d2, vss) <+ white_noise(sid2, "m2") + flicker_noise(sfl2, 1, "m2_flicker");
    I(g2, vss) <+ g_rg2 * (V(g2, vss) - v_g2 - shift) + white_noise(kt4 * g_rg2, "rg2");

    // cascode and the bias of its gate
    u2c = soft(V(vb_casc, d2) - (v_casc - v_d2), limit);
    v2c = soft(V(outn, d2) - (v_outn - v_d2), limit);
    I(outn, d2) <+ gm2c * (V(vb_casc, d2) - (v_casc - v_d2)) - gmb2c * (V(d2, vss) - v_d2) + gds2c * (V(outn, d2) - (v_outn - v_d2))
                 + bend(u2c, v2c, kgg_2c, kgd_2c, kdd_2c, kggg_2c, kggd_2c, kgdd_2c, kddd_2c);
    I(outn, d2) <+ white_noise(sid2c, "m2c");
    I(vb_casc, vss) <+ g_casc * (V(vb_casc, vss) - v_casc);

    // outp load
    u3 = soft(V(vdd, g3) - vsg3, limit);
    v3 = soft(V(vdd, outp) - (vdd_op - v_outp), limit);
    I(vdd, outp) <+ gm3 * (V(vdd, g3) - vsg3) + (gds3 + g_rp3) * (V(vdd, outp) - (vdd_op - v_outp))
                   + bend(u3, v3, kgg_3, kgd_3, kdd_3, kggg_3, kggd_3, kgdd_3, kddd_3);
    I(vdd, outp) <+ white_noise(sid3, "m3") + flicker_noise(sfl3, 1, "m3_flicker") + white_noise(kt4 * g_rp3, "rp3");
    I(vdd, g3) <+ g_rb3 * (V(vdd, g3) - vsg3) + white_noise(kt4 * g_rb3, "rb3");

    // outn load
    u4 = soft(V(vdd, g4) - vsg4, limit);
    v4 = soft(V(vdd, outn) - (vdd_op - v_outn), limit);
    I(vdd, outn) <+ gm4 * (V(vdd, g4) - vsg4) + (gds4 + g_rp4) * (V(vdd, outn) - (vdd_op - v_outn))
                   + bend(u4, v4, kgg_4, kgd_4, kdd_4, kggg_4, kggd_4, kgdd_4, kddd_4);
    I(vdd, outn) <+ white_noise(sid4, "m4") + flicker_noise(sfl4, 1, "m4_flicker") + white_noise(kt4 * g_rp4, "rp4");
    I(vdd, g4) <+ g_rb4 * (V(vdd, g4) - vsg4) + white_noise(kt4 * g_rb4, "rb4");

    // node capacitances
    I(rfin, vss) <+ c_rfin * ddt(V(rfin, vss));
    I(vb_cg, vss) <+ c_vb_cg * ddt(V(vb_cg, vss));
    I(g2, vss) <+ c_g2 * ddt(V(g2, vss));
    I(d2, vss) <+ c_d2 * ddt(V(d2, vss));
    I(vb_casc, vss) <+ c_vb_casc * ddt(V(vb_casc, vss));
    I(outp, vss) <+ c_outp * ddt(V(outp, vss));
    I(outn, vss) <+ c_outn * ddt(V(outn, vss));
    I(g3, vss) <+ c_g3 * ddt(V(g3, vss));
    I(g4, vss) <+ c_g4 * ddt(V(g4, vss));

    // input divider and cross coupling
    I(rfin, g2) <+ c_in * ddt(V(rfin, g2));
    I(outn, g3) <+ c_c3 * ddt(V(outn, g3));
    I(outp, g4) <+ c_c4 * ddt(V(outp, g4));

    // device and wire capacitances between nodes
    I(vb_cg, rfin) <+ c_gs1 * ddt(V(vb_cg, rfin));
    I(vb_cg, outp) <+ c_gd1 * ddt(V(vb_cg, outp));
    I(g2, d2) <+ c_gd2 * ddt(V(g2, d2));
    I(vb_casc, d2) <+ c_gs2c * ddt(V(vb_casc, d2));
    I(vb_casc, outn) <+ c_gd2c * ddt(V(vb_casc, outn));
    I(g3, outp) <+ c_gd3 * ddt(V(g3, outp));
    I(g4, outn) <+ c_gd4 * ddt(V(g4, outn));
    I(rfin, outp) <+ c_rfin_outp * ddt(V(rfin, outp));
    I(outp, outn) <+ c_outp_outn * ddt(V(outp, outn));
  end
endmodule
