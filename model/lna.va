// small-signal and dc model of the double-feedback balun core, with its trim

`include "constants.vams"
`include "disciplines.vams"

module lna_model(vdd, vss, rfin, outp, outn, d4, d3, d2, d1, d0, centre);
  inout vdd, vss, rfin, outp, outn;
  input d4, d3, d2, d1, d0, centre;
  electrical vdd, vss, rfin, outp, outn, d4, d3, d2, d1, d0, centre;
  electrical g2, g3, g4;

  // operating point at code 10000 with the half unit dumped
  parameter real vdd_op = 1.2 from (0:inf);
  parameter real v_rfin = 0.3;
  parameter real v_outp = 0.8;
  parameter real v_outn = 0.8;
  parameter real v_g2 = 0.5;
  parameter real vsg3 = 0.3;
  parameter real vsg4 = 0.3;

  // cg device (gm1 is gm + gmb) and its rppd sink
  parameter real gm1 = 20m from [0:inf);
  parameter real gds1 = 1m from [0:inf);
  parameter real k2_1 = 0;
  parameter real k3_1 = 0;
  parameter real sid1 = 0 from [0:inf);
  parameter real sfl1 = 0 from [0:inf);
  parameter real g5 = 3.5m from (0:inf);

  // cs device through its cascode, gate bias rg2
  parameter real gm2 = 78m from [0:inf);
  parameter real gout2 = 0.1m from [0:inf);
  parameter real k2_2 = 0;
  parameter real k3_2 = 0;
  parameter real sid2 = 0 from [0:inf);
  parameter real sfl2 = 0 from [0:inf);
  parameter real g_rg2 = 0.4m from (0:inf);

  // loads: triode pmos with its rppd, gate bias rb
  parameter real gm3 = 1m from [0:inf);
  parameter real gds3 = 1m from [0:inf);
  parameter real k2_3 = 0;
  parameter real k3_3 = 0;
  parameter real sid3 = 0 from [0:inf);
  parameter real sfl3 = 0 from [0:inf);
  parameter real g_rp3 = 2.5m from (0:inf);
  parameter real g_rb3 = 50u from (0:inf);
  parameter real gm4 = 5m from [0:inf);
  parameter real gds4 = 3m from [0:inf);
  parameter real k2_4 = 0;
  parameter real k3_4 = 0;
  parameter real sid4 = 0 from [0:inf);
  parameter real sfl4 = 0 from [0:inf);
  parameter real g_rp4 = 14m from (0:inf);
  parameter real g_rb4 = 50u from (0:inf);

  // capacitances to vss and between nodes
  parameter real c_rfin = 1p from [0:inf);
  parameter real c_g2 = 1p from [0:inf);
  parameter real c_outp = 100f from [0:inf);
  parameter real c_outn = 500f from [0:inf);
  parameter real c_g3 = 10f from [0:inf);
  parameter real c_g4 = 30f from [0:inf);
  parameter real c_in = 10p from [0:inf);
  parameter real c_c3 = 1p from [0:inf);
  parameter real c_c4 = 1p from [0:inf);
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

  real supply, kt4, shift, u1, u2, u3, u4;

  analog begin
    supply = max(V(vdd, vss), 0.1);
    kt4 = 4 * `P_K * $temperature;

    // trim: the units enter the cs replica as the complement of the code
    shift = dv4 * (1 - V(d4, vss) / supply) - dv3 * V(d3, vss) / supply - dv2 * V(d2, vss) / supply
          - dv1 * V(d1, vss) / supply - dv0 * V(d0, vss) / supply + dv_half * (1 - V(centre, vss) / supply);

    // cg device, gate at ac ground
    u1 = v_rfin - V(rfin, vss);
    I(outp, rfin) <+ gm1 * u1 + k2_1 * u1 * u1 + k3_1 * u1 * u1 * u1 + gds1 * (V(outp, rfin) - (v_outp - v_rfin));
    I(outp, rfin) <+ white_noise(sid1, "m1") + flicker_noise(sfl1, 1, "m1_flicker");

    // sink
    I(rfin, vss) <+ g5 * (V(rfin, vss) - v_rfin) + white_noise(kt4 * g5, "r5");

    // cs device and cascode
    u2 = V(g2, vss) - v_g2 - shift;
    I(outn, vss) <+ gm2 * (V(g2, vss) - v_g2) + k2_2 * u2 * u2 + k3_2 * u2 * u2 * u2 + gout2 * (V(outn, vss) - v_outn);
    I(outn, vss) <+ white_noise(sid2, "m2") + flicker_noise(sfl2, 1, "m2_flicker");
    I(g2, vss) <+ g_rg2 * (V(g2, vss) - v_g2 - shift) + white_noise(kt4 * g_rg2, "rg2");

    // outp load
    u3 = V(vdd, g3) - vsg3;
    I(vdd, outp) <+ gm3 * u3 + k2_3 * u3 * u3 + k3_3 * u3 * u3 * u3 + (gds3 + g_rp3) * (V(vdd, outp) - (vdd_op - v_outp));
    I(vdd, outp) <+ white_noise(sid3, "m3") + flicker_noise(sfl3, 1, "m3_flicker") + white_noise(kt4 * g_rp3, "rp3");
    I(vdd, g3) <+ g_rb3 * (V(vdd, g3) - vsg3) + white_noise(kt4 * g_rb3, "rb3");

    // outn load
    u4 = V(vdd, g4) - vsg4;
    I(vdd, outn) <+ gm4 * u4 + k2_4 * u4 * u4 + k3_4 * u4 * u4 * u4 + (gds4 + g_rp4) * (V(vdd, outn) - (vdd_op - v_outn));
    I(vdd, outn) <+ white_noise(sid4, "m4") + flicker_noise(sfl4, 1, "m4_flicker") + white_noise(kt4 * g_rp4, "rp4");
    I(vdd, g4) <+ g_rb4 * (V(vdd, g4) - vsg4) + white_noise(kt4 * g_rb4, "rb4");

    // node capacitances
    I(rfin, vss) <+ c_rfin * ddt(V(rfin, vss));
    I(g2, vss) <+ c_g2 * ddt(V(g2, vss));
    I(outp, vss) <+ c_outp * ddt(V(outp, vss));
    I(outn, vss) <+ c_outn * ddt(V(outn, vss));
    I(g3, vss) <+ c_g3 * ddt(V(g3, vss));
    I(g4, vss) <+ c_g4 * ddt(V(g4, vss));

    // input divider, cross coupling and the capacitances between nodes
    I(rfin, g2) <+ c_in * ddt(V(rfin, g2));
    I(outn, g3) <+ c_c3 * ddt(V(outn, g3));
    I(outp, g4) <+ c_c4 * ddt(V(outp, g4));
    I(g3, outp) <+ c_gd3 * ddt(V(g3, outp));
    I(g4, outn) <+ c_gd4 * ddt(V(g4, outn));
    I(rfin, outp) <+ c_rfin_outp * ddt(V(rfin, outp));
    I(outp, outn) <+ c_outp_outn * ddt(V(outp, outn));
  end
endmodule
