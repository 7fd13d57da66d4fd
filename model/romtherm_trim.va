// romtherm_trim behavioural model, DC transfer with the loading of the core by the gain chain, power-down and wake-up

`include "constants.vams"
`include "disciplines.vams"

module romtherm_trim(VDD, VSS, VREF, OFS0, OFS1, OFS2, OFS3, OFS4, OFS5, OFS6, OFS7, OFS8,
                     GAIN0, GAIN1, GAIN2, GAIN3, GAIN4, VOUT, PD);
    inout VDD, VSS, VREF, OFS0, OFS1, OFS2, OFS3, OFS4, OFS5, OFS6, OFS7, OFS8;
    inout GAIN0, GAIN1, GAIN2, GAIN3, GAIN4, VOUT, PD;
    electrical VDD, VSS, VREF, OFS0, OFS1, OFS2, OFS3, OFS4, OFS5, OFS6, OFS7, OFS8;
    electrical GAIN0, GAIN1, GAIN2, GAIN3, GAIN4, VOUT, PD;
    electrical vsense, settle;

    // core: open-circuit VSENSE, a cubic in t = T - 27 C, plus its supply term
    parameter real vdd_fit = 1.8;
    parameter real vsense_27 = 1.1;
    parameter real vsense_tc1 = -2.2e-3;
    parameter real vsense_tc2 = 0.0;
    parameter real vsense_tc3 = 0.0;
    parameter real vsense_psr = 0.0;
    parameter real vsense_psr_tc1 = 0.0;

    // core output resistance, ln R quadratic in t
    parameter real rout_27 = 8e3 from (0:inf);
    parameter real rout_tc1 = 0.0;
    parameter real rout_tc2 = 0.0;

    // gain chain from VSENSE to VOUT, geometric gain codes about code 15.5
    parameter real chain_res_27 = 4e6 from (0:inf);
    parameter real chain_tc1 = 0.0;
    parameter real chain_tc2 = 0.0;
    parameter real gain_centre = 2.7 from (0:inf);
    parameter real gain_ratio = 1.00995 from (0:inf);

    // offset string from VREF, each end of the tap window quadratic in t
    parameter real ofs_ratio_0 = 0.83;
    parameter real ofs_ratio_0_tc1 = 0.0;
    parameter real ofs_ratio_0_tc2 = 0.0;
    parameter real ofs_ratio_step = 2.76e-4;
    parameter real ofs_ratio_step_tc1 = 0.0;
    parameter real ofs_ratio_step_tc2 = 0.0;
    parameter real string_res = 1.2e6 from (0:inf);

    // output amplifier; its offset, cubic in t, also carries the drift of the chain's ratio
    parameter real ota_gain = 1e4 from (0:inf);
    parameter real ota_offset = 0.0;
    parameter real ota_offset_tc1 = 0.0;
    parameter real ota_offset_tc2 = 0.0;
    parameter real ota_offset_tc3 = 0.0;

    parameter real supply_current = 45e-6;

    // wake-up after PD falls, one pole
    parameter real wake_tau = 2e-6 from (0:inf);

    // VOUT's pull-down in power-down, about the NMOS's on-resistance at tt
    localparam real pulldown_res = 1e3;
    localparam real settle_res = 1e3;

    real t, half, vs_open, rout, rchain, share, gain, tap, vofs, vos, vout_dc;
    integer ofs_code, gain_code, powered_down;

    analog begin
        t = $temperature - `P_CELSIUS0 - 27.0;

        // code pins, static CMOS levels
        half = 0.5 * V(VDD, VSS);
        ofs_code = (V(OFS0, VSS) > half) + 2 * (V(OFS1, VSS) > half) + 4 * (V(OFS2, VSS) > half)
                 + 8 * (V(OFS3, VSS) > half) + 16 * (V(OFS4, VSS) > half) + 32 * (V(OFS5, VSS) > half)
                 + 64 * (V(OFS6, VSS) > half) + 128 * (V(OFS7, VSS) > half) + 256 * (V(OFS8, VSS) > half);
        gain_code = (V(GAIN0, VSS) > half) + 2 * (V(GAIN1, VSS) > half) + 4 * (V(GAIN2, VSS) > half)
                  + 8 * (V(GAIN3, VSS) > half) + 16 * (V(GAIN4, VSS) > half);
        powered_down = V(PD, VSS) > half;

        // core behind its output resistance
        vs_open = vsense_27 + t * (vsense_tc1 + t * (vsense_tc2 + t * vsense_tc3))
                + (vsense_psr + vsense_psr_tc1 * t) * (V(VDD, VSS) - vdd_fit);
        if (powered_down)
            vs_open = 0.0;
        rout = rout_27 * exp(t * (rout_tc1 + t * rout_tc2));
        I(vsense, VSS) <+ (V(vsense, VSS) - vs_open) / rout;

        // chain loads VSENSE, its tap sets the closed-loop gain
        rchain = chain_res_27 * (1.0 + t * (chain_tc1 + t * chain_tc2));
        I(VOUT, vsense) <+ V(VOUT, vsense) / rchain;
        gain = gain_centre * pow(gain_ratio, gain_code - 15.5);
        tap = 1.0 / (1.0 + gain);

        // offset string
        vofs = V(VREF, VSS) * (ofs_ratio_0 + t * (ofs_ratio_0_tc1 + t * ofs_ratio_0_tc2)
                              + (ofs_ratio_step + t * (ofs_ratio_step_tc1 + t * ofs_ratio_step_tc2)) * ofs_code);
        if (!powered_down)
            I(VREF, VSS) <+ V(VREF, VSS) / string_res;

        // difference amplifier: VOUT = A (VOFS + Vos - VFB), VFB = VSENSE + tap (VOUT - VSENSE)
        // The settling node follows the loop's solution in closed form rather than the pin VSENSE,
        // so that the chain's feedback from VOUT does not shorten the wake-up pole.
        vos = ota_offset + t * (ota_offset_tc1 + t * (ota_offset_tc2 + t * ota_offset_tc3));
        share = rout / (rchain + rout);
        vout_dc = ota_gain * (vofs + vos - (1.0 - tap) * vs_open * (1.0 - share))
                / (1.0 + ota_gain * tap + ota_gain * (1.0 - tap) * share);
        if (powered_down)
            vout_dc = 0.0;

        // wake-up pole, unconditional because OpenVAF rejects ddt under a condition on a voltage
        I(settle, VSS) <+ (V(settle, VSS) - vout_dc) / settle_res;
        I(settle, VSS) <+ wake_tau / settle_res * ddt(V(settle, VSS));

        // output, pulled down in power-down
        if (powered_down)
            I(VOUT, VSS) <+ V(VOUT, VSS) / pulldown_res;
        else
            V(VOUT, VSS) <+ V(settle, VSS);

        if (!powered_down)
            I(VDD, VSS) <+ supply_current;
    end
endmodule
