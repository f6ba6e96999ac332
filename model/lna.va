// ----------------------------------------------------------------------------
// lna.va   behavioural model of the LNA core
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module lna_core_va(gin, src, drn, outp, outn, gsel, vdd, vss);
    inout gin, src, drn, outp, outn, gsel, vdd, vss;
    electrical gin, src, drn, outp, outn, gsel, vdd, vss;
    electrical gate, cascode, channel_noise;

    // ---- input network, common to both ranges --------------------------------
    parameter real cb       = 3.8e-12  from (0:inf);   // DC block, GIN to gate
    parameter real csb      = 0.23e-12 from [0:inf);   // source to ground

    // ---- input device and gate, each range -----------------------------------
    // Steering moves the cascode node and M1's current, so the device is
    // fitted in each range.
    parameter real cin_hg   = 0.0      from [0:inf);   // GIN to ground
    parameter real cin_lg   = 0.0      from [0:inf);
    parameter real cfb_hg   = 0.0      from [0:inf);   // GIN to DRN feedthrough
    parameter real cfb_lg   = 0.0      from [0:inf);
    parameter real cgs_hg   = 0.38e-12 from (0:inf);
    parameter real cgs_lg   = 0.38e-12 from (0:inf);
    parameter real ggs_hg   = 0.0      from [0:inf);   // loss across C_gs
    parameter real ggs_lg   = 0.0      from [0:inf);
    parameter real cg_hg    = 0.2e-12  from [0:inf);   // gate to ground, with C_gd
    parameter real cg_lg    = 0.2e-12  from [0:inf);
    parameter real gg_hg    = 3e-5     from (0:inf);   // bias resistor and its feed
    parameter real gg_lg    = 3e-5     from (0:inf);
    parameter real gm_hg    = 0.06     from (0:inf);
    parameter real gm_lg    = 0.06     from (0:inf);
    parameter real gmb_hg   = 0.0      from [0:inf);   // body effect and output conductance
    parameter real gmb_lg   = 0.0      from [0:inf);
    parameter real sid_hg   = 0.0      from [0:inf);   // channel noise, A^2/Hz
    parameter real sid_lg   = 0.0      from [0:inf);
    parameter real k2       = 0.0;                     // i = gm (v + k2 v^2 + k3 v^3)
    parameter real k3       = 0.0;

    // ---- cascode and steering, each range -----------------------------------
    parameter real share_hg = 1.0;                     // signal current into DRN
    parameter real share_lg = 0.3;
    parameter real tau_hg   = 13e-12   from [0:inf);   // cascode node, C_x / g_mc
    parameter real tau_lg   = 13e-12   from [0:inf);
    parameter real kc2      = 0.0;                     // -v_x g_mc = u + kc2 u^2 + kc3 u^3
    parameter real kc3      = 0.0;
    parameter real cd_hg    = 0.35e-12 from [0:inf);   // DRN to VDD
    parameter real cd_lg    = 0.35e-12 from [0:inf);
    parameter real gd_hg    = 2e-4     from [0:inf);
    parameter real gd_lg    = 2e-4     from [0:inf);
    parameter real idd_hg   = 6e-3     from [0:inf);   // supply current
    parameter real idd_lg   = 6e-3     from [0:inf);
    parameter real vswing   = 0.05     from (0:inf);   // GSEL threshold width

    // ---- tuning capacitor --------------------------------------------------
    parameter real ct       = 0.33e-12 from [0:inf);   // OUTP to OUTN
    parameter real gt       = 0.0      from [0:inf);
    parameter real cpo      = 0.0      from [0:inf);   // OUTP to ground
    parameter real cno      = 0.0      from [0:inf);   // OUTN to ground

    real high, cin, cfb, cgs, ggs, cg, gg, gm, gmb, sid;
    real share, tau, cd, gd, idd, vgs, ich;

    analog begin
        // range select, GSEL against half the supply
        high  = 0.5 * (1.0 + tanh((V(gsel, vss) - 0.5 * V(vdd, vss)) / vswing));
        cin   = cin_lg   + high * (cin_hg   - cin_lg);
        cfb   = cfb_lg   + high * (cfb_hg   - cfb_lg);
        cgs   = cgs_lg   + high * (cgs_hg   - cgs_lg);
        ggs   = ggs_lg   + high * (ggs_hg   - ggs_lg);
        cg    = cg_lg    + high * (cg_hg    - cg_lg);
        gg    = gg_lg    + high * (gg_hg    - gg_lg);
        gm    = gm_lg    + high * (gm_hg    - gm_lg);
        gmb   = gmb_lg   + high * (gmb_hg   - gmb_lg);
        sid   = sid_lg   + high * (sid_hg   - sid_lg);
        share = share_lg + high * (share_hg - share_lg);
        tau   = tau_lg   + high * (tau_hg   - tau_lg);
        cd    = cd_lg    + high * (cd_hg    - cd_lg);
        gd    = gd_lg    + high * (gd_hg    - gd_lg);
        idd   = idd_lg   + high * (idd_hg   - idd_lg);

        // input network
        I(gin, gate)  <+ ddt(cb * V(gin, gate));
        I(gin, vss)   <+ ddt(cin * V(gin, vss));
        I(gin, drn)   <+ ddt(cfb * V(gin, drn));
        I(gate, src)  <+ ggs * V(gate, src) + ddt(cgs * V(gate, src));
        I(gate, vss)  <+ gg * V(gate, vss) + ddt(cg * V(gate, vss));
        I(src, vss)   <+ ddt(csb * V(src, vss));

        // channel current, with its noise as a 1 ohm node so that it follows the signal
        I(channel_noise, vss) <+ V(channel_noise, vss);
        I(channel_noise, vss) <+ white_noise(sid, "channel");
        vgs = V(gate, src);
        ich = gm * (vgs + k2 * vgs * vgs + k3 * vgs * vgs * vgs) - gmb * V(src, vss)
              + V(channel_noise, vss);

        // cascode node: the channel current reaches the cascodes through the pole
        // of the node's capacitance against 1/g_mc; V(cascode) carries that current
        // through 1 ohm, and the rest charges the node to ground. The charge follows
        // the cascodes' curve, so their distortion leaves the signal path at the node
        // and not through M1's source. It is written out in V(cascode, vss): held in
        // a real variable inside ddt(), it stopped the two-tone transient with
        // "Timestep too small".
        I(cascode, vss) <+ V(cascode, vss) - ich
                           + ddt(tau * (V(cascode, vss) + kc2 * V(cascode, vss) * V(cascode, vss)
                                        + kc3 * V(cascode, vss) * V(cascode, vss) * V(cascode, vss)));
        I(vss, src)     <+ ich - V(cascode, vss);
        I(drn, src)     <+ share * V(cascode, vss);
        I(vdd, src)     <+ (1.0 - share) * V(cascode, vss);

        // output
        I(drn, vdd)   <+ gd * V(drn, vdd) + ddt(cd * V(drn, vdd));
        I(vdd, vss)   <+ idd;
        I(outp, outn) <+ gt * V(outp, outn) + ddt(ct * V(outp, outn));
        I(outp, vss)  <+ ddt(cpo * V(outp, vss));
        I(outn, vss)  <+ ddt(cno * V(outn, vss));
    end
endmodule
