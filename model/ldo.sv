// Real-number model of the obeldo regulator for chip-level simulation.
// The error amplifier is a leaky PI stage: it integrates VSNS against the
// set point and takes a proportional kick from VOUT through Cc. EAO sets the
// pass device's gate drive through the driver's DC curve and PG pole, the pass
// current follows the device's own curve scaled by the well's bias, and the
// 40 pF on VOUT integrates pass current minus load. Every parameter comes from
// block runs of the transistors at one corner (model/params.tcl), and the
// defaults are those at tt.

`timescale 1ns / 1ps

`include "model/ldo_defaults.svh"

module ldo #(
    // operating points at three loads: pass current, EAO, VSG = VIN - PG, VOUT
    parameter real IP1 = `LDO_IP1,     parameter real IP2 = `LDO_IP2,   parameter real IP3 = `LDO_IP3,
    parameter real EAO1 = `LDO_EAO1,   parameter real EAO2 = `LDO_EAO2, parameter real EAO3 = `LDO_EAO3,
    parameter real VSG1 = `LDO_VSG1,   parameter real VSG2 = `LDO_VSG2, parameter real VSG3 = `LDO_VSG3,
    parameter real VOUT1 = `LDO_VOUT1, parameter real VIN0 = `LDO_VIN0, parameter real VREF0 = `LDO_VREF0,

    // driver: dVSG/dEAO, the PG pole (Hz) and PG's share of a fast VOUT change
    parameter real DRV1 = `LDO_DRV1, parameter real DRV2 = `LDO_DRV2, parameter real DRV3 = `LDO_DRV3,
    parameter real FPG1 = `LDO_FPG1, parameter real FPG2 = `LDO_FPG2, parameter real FPG3 = `LDO_FPG3,
    parameter real KGD1 = `LDO_KGD1, parameter real KGD2 = `LDO_KGD2, parameter real KGD3 = `LDO_KGD3,

    // pass device: gm, gds, dI/dVIN at fixed EAO, and gmb (S)
    parameter real GM1 = `LDO_GM1,   parameter real GM2 = `LDO_GM2,   parameter real GM3 = `LDO_GM3,
    parameter real GDS1 = `LDO_GDS1, parameter real GDS2 = `LDO_GDS2, parameter real GDS3 = `LDO_GDS3,
    parameter real GIN1 = `LDO_GIN1, parameter real GIN2 = `LDO_GIN2, parameter real GIN3 = `LDO_GIN3,
    parameter real GMB1 = `LDO_GMB1, parameter real GMB2 = `LDO_GMB2, parameter real GMB3 = `LDO_GMB3,

    // amplifier: DC gain VSNS to EAO, VIN term referred to VSNS (V/V),
    // integral gain (1/s), Cc path gain and its pole (Hz)
    parameter real A01 = `LDO_A01,   parameter real A02 = `LDO_A02,   parameter real A03 = `LDO_A03,
    parameter real CIN1 = `LDO_CIN1, parameter real CIN2 = `LDO_CIN2, parameter real CIN3 = `LDO_CIN3,
    parameter real KI = `LDO_KI,     parameter real KP = `LDO_KP,     parameter real FCC = `LDO_FCC,

    // output node (F), divider from VSNS (Ohm)
    parameter real CNODE = `LDO_CNODE, parameter real RDIV = `LDO_RDIV,

    // well: share of a VOUT and of a VIN step seen on NW, and its time constant (s)
    parameter real AW = `LDO_AW, parameter real AI = `LDO_AI, parameter real TAUW = `LDO_TAUW,

    // soft start (s), ground current at the three loads and while off (A)
    parameter real TAUSS = `LDO_TAUSS,
    parameter real IQ1 = `LDO_IQ1, parameter real IQ2 = `LDO_IQ2, parameter real IQ3 = `LDO_IQ3,
    parameter real IOFF = `LDO_IOFF,

    // time step (ns)
    parameter real DT = 0.2
) (
    input  real  VIN,
    input  real  VSS,
    output real  VOUT,
    input  real  VSNS,
    input  real  VREF,
    input  real  IBIAS,
    input  logic EN,
    // load current out of VOUT, and current drawn from VIN
    input  real  ILOAD,
    output real  IVIN
);

    localparam real PI = 3.14159265358979;
    localparam real STEP = DT * 1e-9;

    // model state: EAO, gate drive, VOUT seen by Cc, NW - VIN, internal reference
    real eao, vsg, vout_cc, vbs, vref_int, vout;
    real vin_last, vout_last;
    real i_pass, i_ground;
    bit  started;

    // log-load breakpoints, and the segment and fraction of the present load
    real ln1, ln2, ln3;
    int  segment;
    real fraction;

    task automatic locate(input real i);
        real x;
        x = $ln((i > 1e-12) ? i : 1e-12);
        if (x <= ln1) begin
            segment = 1;
            fraction = 0.0;
        end else if (x >= ln3) begin
            segment = 2;
            fraction = 1.0;
        end else if (x <= ln2) begin
            segment = 1;
            fraction = (x - ln1) / (ln2 - ln1);
        end else begin
            segment = 2;
            fraction = (x - ln2) / (ln3 - ln2);
        end
    endtask

    // a parameter at the located load, linear in log load, held at the ends
    function automatic real at_load(input real y1, input real y2, input real y3);
        return (segment == 1) ? y1 + (y2 - y1) * fraction : y2 + (y3 - y2) * fraction;
    endfunction

    // Cubic Hermite segment through (x0, y0, slope m0) and (x1, y1, m1)
    function automatic real hermite(input real x, input real x0, input real x1,
                                    input real y0, input real y1, input real m0, input real m1);
        real h, t, t2, t3;
        h = x1 - x0;
        t = (x - x0) / h;
        t2 = t * t;
        t3 = t2 * t;
        return (2*t3 - 3*t2 + 1) * y0 + (t3 - 2*t2 + t) * h * m0
             + (-2*t3 + 3*t2) * y1 + (t3 - t2) * h * m1;
    endfunction

    // Driver's DC curve: VSG against EAO
    function automatic real drive(input real e);
        if (e <= EAO1) return VSG1 + DRV1 * (e - EAO1);
        if (e <= EAO2) return hermite(e, EAO1, EAO2, VSG1, VSG2, DRV1, DRV2);
        if (e <= EAO3) return hermite(e, EAO2, EAO3, VSG2, VSG3, DRV2, DRV3);
        return VSG3 + DRV3 * (e - EAO3);
    endfunction

    // Pass device's DC curve: ln(I) against VSG, exponential below the first
    // point and square law above the last
    function automatic real pass_current(input real v);
        real overdrive;
        if (v <= VSG1) return IP1 * $exp(GM1 / IP1 * (v - VSG1));
        if (v <= VSG2) return $exp(hermite(v, VSG1, VSG2, ln1, ln2, GM1 / IP1, GM2 / IP2));
        if (v <= VSG3) return $exp(hermite(v, VSG2, VSG3, ln2, ln3, GM2 / IP2, GM3 / IP3));
        overdrive = 2 * IP3 / GM3 + (v - VSG3);
        return GM3 * GM3 / (4 * IP3) * overdrive * overdrive;
    endfunction

    function automatic bit unknown(input real x);
        return x != x;
    endfunction

    initial begin
        ln1 = $ln(IP1);
        ln2 = $ln(IP2);
        ln3 = $ln(IP3);
        started = 0;
        vout = 0.0;
        VOUT = 0.0;
        IVIN = 0.0;
    end

    always #(DT) begin : step
        real vin, vsns, dcc, a0, i_now, gm_now, eta, lambda, modulation, drive_in, dvout, dvin, gate_drive, g_fast, load;
        bit off;
        vin = VIN - VSS;
        vsns = VSNS - VSS;
        g_fast = 0.0;

        off = EN !== 1'b1 || IBIAS < 0.5e-6;

        // VSNS counts only while on, because it is tied to VOUT and would
        // otherwise hold an unknown VOUT there for good
        if ($isunknown(EN) || unknown(IBIAS) || unknown(VIN) || unknown(VSS) || unknown(VREF)
                || unknown(ILOAD) || (!off && unknown(VSNS))) begin
            // an unknown input gives an unknown output
            vout = 0.0 / 0.0;
            i_pass = 0.0 / 0.0;
            i_ground = 0.0 / 0.0;
        end else if (off) begin
            // off: gate held at VIN, EAO held low, well clamped to VIN. An
            // unknown VOUT is cleared to 0 V, because a NaN never leaves the
            // node's integration and a chip's reset runs EN from X to 0 to 1.
            if (unknown(vout)) vout = 0.0;
            eao = 0.0;
            vsg = 0.0;
            vbs = 0.0;
            vref_int = 0.0;
            vout_cc = vout;
            i_pass = 0.0;
            i_ground = IOFF;
            started = 1;
        end else begin
            if (!started) begin
                // enabled from time zero: start at the light-load operating point
                eao = EAO1;
                vsg = VSG1;
                vbs = 0.0;
                vref_int = VREF;
                vout = VOUT1 * VREF / VREF0;
                vout_cc = vout;
                vin_last = vin;
                vout_last = vout;
                started = 1;
            end
            dvin = vin - vin_last;
            dvout = vout - vout_last;
            locate(pass_current(vsg));

            // soft start of the reference
            vref_int += (VREF - vref_int) * STEP / TAUSS;

            // PI amplifier: leak towards its VIN-dependent rest point, integral
            // of the sense error, proportional kick through Cc
            a0 = at_load(A01, A02, A03);
            dcc = (vout - vout_cc) * (1.0 - $exp(-2 * PI * FCC * STEP));
            vout_cc += dcc;
            eao += -KI * (vsns - VOUT1 * vref_int / VREF0) * STEP
                   - KP * dcc
                   - (eao - EAO1 - a0 * at_load(CIN1, CIN2, CIN3) * (vin - VIN0)) * STEP * KI / a0;
            if (eao < 0.0) eao = 0.0;
            if (eao > vin) eao = vin;

            // driver: DC curve, its supply term, the PG pole, and MP's gate
            // capacitance pulling PG along with VOUT
            drive_in = (at_load(GIN1, GIN2, GIN3) - at_load(GDS1, GDS2, GDS3)) / at_load(GM1, GM2, GM3);
            gate_drive = drive(eao) + drive_in * (vin - VIN0);
            if (gate_drive < 0.0) gate_drive = 0.0;
            if (gate_drive > vin) gate_drive = vin;
            vsg += (gate_drive - vsg) * (1.0 - $exp(-2 * PI * at_load(FPG1, FPG2, FPG3) * STEP))
                 - at_load(KGD1, KGD2, KGD3) * dvout;

            // well: coupled from VOUT through C1 and from VIN, restored through R1
            vbs += AW * dvout + (AI - 1.0) * dvin - vbs * STEP / TAUW;

            // pass current: DC curve, well bias, and channel-length modulation
            // as a share of the current, which holds better than a fixed gds
            // when the drain-source voltage collapses during an overshoot
            i_now = pass_current(vsg);
            gm_now = (pass_current(vsg + 1e-3) - i_now) / 1e-3;
            locate(i_now);
            eta = at_load(GMB1 / IP1, GMB2 / IP2, GMB3 / IP3);
            lambda = at_load(GDS1 / IP1, GDS2 / IP2, GDS3 / IP3);
            modulation = 1.0 + lambda * ((vin - vout) - (VIN0 - VOUT1));
            if (modulation < 0.0 || vin <= vout) modulation = 0.0;
            i_pass = i_now * $exp(-eta * vbs) * modulation;
            i_ground = at_load(IQ1, IQ2, IQ3);

            // conductance that answers VOUT within one step, through the
            // output conductance, the well and PG, taken implicitly below
            g_fast = i_pass * (lambda + eta * AW) + gm_now * at_load(KGD1, KGD2, KGD3);
        end

        // output node; the divider's current is taken from VOUT because VSNS
        // is tied to VOUT at the load
        vin_last = vin;
        vout_last = vout;
        load = ILOAD + vout / RDIV;
        if (!unknown(vout)) vout += (i_pass - load) * STEP / (CNODE + g_fast * STEP);
        VOUT = vout + VSS;
        IVIN = i_pass + i_ground;
    end

endmodule
