// Self-checking testbench of the regulator model against answers that follow
// from the model's own equations

`timescale 1ns / 1ps

`include "model/ldo_defaults.svh"

module ldo_tb;

    // the model's defaults
    localparam real VOUT1 = `LDO_VOUT1, VIN0 = `LDO_VIN0, RDIV = `LDO_RDIV;
    localparam real EAO1 = `LDO_EAO1, EAO3 = `LDO_EAO3;
    localparam real IP1 = `LDO_IP1, IP3 = `LDO_IP3;
    localparam real A03 = `LDO_A03, CIN1 = `LDO_CIN1, CIN3 = `LDO_CIN3;
    localparam real TAUSS = `LDO_TAUSS, IOFF = `LDO_IOFF;

    // step instances: instant driver and Cc path, no leak, slow integrator
    localparam real CSTEP = 40e-12, KPSTEP = 0.01, KISTEP0 = 1e4, KISTEP1 = 1e5;
    localparam real DRV3STEP = 2.0, GM3STEP = 0.1, GMB3STEP = 0.02, AWSTEP = 0.8;
    localparam real DSTEP = 20e-6;

    real vin_dc, vout_dc, iload_dc, ivin_dc, load_dc, ibias_dc;
    logic en_dc;
    real vout_reset, ivin_reset;
    logic en_reset;
    bit reset_known;
    real vout_s0, iload_s0, ivin_s0;
    real vout_s1, iload_s1, ivin_s1;
    logic en_on;
    int failures;
    bit expect_unknown;

    // DC instance: no output conductance, so the DC answers are exact
    ldo #(.GDS1(0), .GDS2(0), .GDS3(0), .GIN1(0), .GIN2(0), .GIN3(0))
        dut_dc (.VIN(vin_dc), .VSS(0.0), .VOUT(vout_dc), .VSNS(vout_dc), .VREF(0.9),
                .IBIAS(ibias_dc), .EN(en_dc), .ILOAD(load_dc), .IVIN(ivin_dc));

    // reset instance: EN unknown from time zero, as in a chip's reset
    ldo #(.DT(1.0)) dut_reset (.VIN(1.8), .VSS(0.0), .VOUT(vout_reset), .VSNS(vout_reset), .VREF(0.9),
                   .IBIAS(1e-6), .EN(en_reset), .ILOAD(0.0), .IVIN(ivin_reset));

    // the load's current falls to zero as VOUT approaches 0 V, as in the benches
    always #0.1 load_dc = iload_dc * ((vout_dc > 0.3) ? 1.0 : (vout_dc > 0.0) ? vout_dc / 0.3 : 0.0);

    ldo #(.GDS1(0), .GDS2(0), .GDS3(0), .GIN1(0), .GIN2(0), .GIN3(0),
          .A01(1e9), .A02(1e9), .A03(1e9), .KI(KISTEP0), .KP(KPSTEP), .FCC(1e12),
          .FPG1(1e12), .FPG2(1e12), .FPG3(1e12), .KGD1(0), .KGD2(0), .KGD3(0), .DRV3(DRV3STEP), .GM3(GM3STEP),
          .CNODE(CSTEP), .AW(0.0), .TAUW(1.0), .DT(0.25))
        dut_s0 (.VIN(1.8), .VSS(0.0), .VOUT(vout_s0), .VSNS(vout_s0), .VREF(0.9),
                .IBIAS(1e-6), .EN(en_on), .ILOAD(iload_s0), .IVIN(ivin_s0));

    ldo #(.GDS1(0), .GDS2(0), .GDS3(0), .GIN1(0), .GIN2(0), .GIN3(0),
          .A01(1e9), .A02(1e9), .A03(1e9), .KI(KISTEP1), .KP(KPSTEP), .FCC(1e12),
          .FPG1(1e12), .FPG2(1e12), .FPG3(1e12), .KGD1(0), .KGD2(0), .KGD3(0), .DRV3(DRV3STEP), .GM3(GM3STEP),
          .GMB3(GMB3STEP), .CNODE(CSTEP), .AW(AWSTEP), .TAUW(1.0), .DT(0.25))
        dut_s1 (.VIN(1.8), .VSS(0.0), .VOUT(vout_s1), .VSNS(vout_s1), .VREF(0.9),
                .IBIAS(1e-6), .EN(en_on), .ILOAD(iload_s1), .IVIN(ivin_s1));

    task automatic check(input string what, input real value, input real expected, input real tolerance);
        if (value != value || expected != expected || (value - expected > tolerance)
                || (expected - value > tolerance)) begin
            $display("FAIL %s: %.6g, expected %.6g +- %.3g", what, value, expected, tolerance);
            failures++;
        end else begin
            $display("ok   %s: %.6g (expected %.6g)", what, value, expected);
        end
    endtask

    task automatic check_unknown(input string what, input real value);
        if (value == value) begin
            $display("FAIL %s: %.6g, expected unknown", what, value);
            failures++;
        end else begin
            $display("ok   %s: unknown", what);
        end
    endtask

    // Peak and 10 % recovery time of the two-pole response to a load step
    // C s^2 V + (G2 KP + g) s V + G2 KI V = -dI
    task automatic step_answer(input real ki, input real g, output real peak, output real t_peak, output real t_ten);
        real g2, b, c, p1, p2, k, t;
        g2 = DRV3STEP * GM3STEP;
        b = (g2 * KPSTEP + g) / CSTEP;
        c = g2 * ki / CSTEP;
        p1 = (b + $sqrt(b * b - 4 * c)) / 2;
        p2 = (b - $sqrt(b * b - 4 * c)) / 2;
        k = DSTEP / (CSTEP * (p1 - p2));
        t_peak = $ln(p1 / p2) / (p1 - p2);
        peak = k * ($exp(-p2 * t_peak) - $exp(-p1 * t_peak));
        t_ten = t_peak;
        for (int n = 0; n < 100000 && k * ($exp(-p2 * t_ten) - $exp(-p1 * t_ten)) > 0.1 * peak; n++)
            t_ten += 1e-9;
    endtask

    // Largest drop of each step instance below its level before the step, and
    // when the drop last exceeds 10 % of it
    real peak0, peak1, t_ten0, t_ten1;
    task automatic measure_steps;
        real before0, before1, drop0, drop1, t0;
        before0 = vout_s0;
        before1 = vout_s1;
        t0 = $realtime;
        iload_s0 = iload_s0 + DSTEP;
        iload_s1 = iload_s1 + DSTEP;
        peak0 = 0;
        peak1 = 0;
        t_ten0 = 0;
        t_ten1 = 0;
        repeat (160000) begin
            #0.25;
            drop0 = before0 - vout_s0;
            drop1 = before1 - vout_s1;
            if (drop0 > peak0) peak0 = drop0;
            if (drop1 > peak1) peak1 = drop1;
            if (drop0 > 0.1 * peak0) t_ten0 = ($realtime - t0) * 1e-9;
            if (drop1 > 0.1 * peak1) t_ten1 = ($realtime - t0) * 1e-9;
        end
    endtask

    // no unknown output while every input is known
    always #10 begin
        if (!expect_unknown && (vout_dc != vout_dc || vout_s0 != vout_s0 || vout_s1 != vout_s1
                || ivin_dc != ivin_dc)) begin
            $display("FAIL unknown output at %0t ns", $time);
            failures++;
            expect_unknown = 1;
        end
        if (reset_known && (vout_reset != vout_reset || ivin_reset != ivin_reset)) begin
            $display("FAIL unknown output of the reset instance at %0t ns", $time);
            failures++;
            reset_known = 0;
        end
    end

    initial begin : run
        real expected, peak, t_peak, t_ten;
        failures = 0;
        expect_unknown = 0;
        reset_known = 0;
        vin_dc = VIN0;
        ibias_dc = 1e-6;
        en_dc = 1;
        en_on = 1;
        en_reset = 1'bx;
        iload_dc = IP1 - VOUT1 / RDIV;

        // step instances settle at the heavy-load point
        iload_s0 = IP3 - VOUT1 / RDIV;
        iload_s1 = IP3 - VOUT1 / RDIV;

        // the reset instance runs EN from X to 0 to 1 beside the DC checks
        fork
            begin
                #100;
                check_unknown("VOUT while EN is unknown from time zero", vout_reset);
                check_unknown("VIN current while EN is unknown from time zero", ivin_reset);
                en_reset = 0;
                #1000;
                reset_known = 1;
                check("VOUT after EN falls from unknown (V)", vout_reset, 0.0, 1e-6);
                check("VIN current after EN falls from unknown (A)", ivin_reset, IOFF, 1e-12);
                en_reset = 1;
                #(12 * TAUSS * 1e9);
                check("VOUT after EN rises from the reset (V)", vout_reset, VOUT1, 0.01 * VOUT1);
            end
            begin
                // DC at the light and the heavy load, two supplies
                #10000;
                check("DC light load, 1.80 V", vout_dc, VOUT1, 0.2e-3);
                vin_dc = VIN0 + 0.15;
                #10000;
                check("DC light load, 1.95 V", vout_dc, VOUT1 + CIN1 * 0.15, 0.2e-3);
                expected = VOUT1 - (EAO3 - EAO1) / A03;
                vin_dc = VIN0;
                iload_dc = IP3 - expected / RDIV;
                #20000;
                check("DC heavy load, 1.80 V", vout_dc, expected, 0.2e-3);
                vin_dc = VIN0 + 0.15;
                #20000;
                check("DC heavy load, 1.95 V", vout_dc, expected + CIN3 * 0.15, 0.2e-3);
            end
        join

        // small load step without and with the bulk term
        measure_steps;
        step_answer(KISTEP0, 1.0 / RDIV, peak, t_peak, t_ten);
        check("step peak, no bulk (V)", peak0, peak, 0.02 * peak);
        check("step 10 % recovery, no bulk (s)", t_ten0, t_ten, 0.03 * t_ten);
        step_answer(KISTEP1, 1.0 / RDIV + GMB3STEP * AWSTEP, peak, t_peak, t_ten);
        check("step peak, bulk (V)", peak1, peak, 0.02 * peak);
        check("step 10 % recovery, bulk (s)", t_ten1, t_ten, 0.03 * t_ten);

        // disable: VOUT falls with the load, VIN current drops to the off level
        vin_dc = VIN0;
        iload_dc = 1e-3;
        en_dc = 0;
        #5000;
        check("VIN current while off (A)", ivin_dc, IOFF, 1e-12);
        check("VOUT falls while off (V)", vout_dc, 0.0, 0.05);
        iload_dc = 0;

        // enable: the reference ramps with the soft-start time constant
        en_dc = 1;
        #(TAUSS * 1e9);
        check("reference one soft-start time after EN (V)", dut_dc.vref_int, 0.632 * 0.9, 0.01);
        #(10 * TAUSS * 1e9);
        check("VOUT settled after EN (V)", vout_dc, VOUT1, 0.01 * VOUT1);

        // an unknown enable gives an unknown output, and EN low clears it
        expect_unknown = 1;
        en_dc = 1'bx;
        #100;
        check_unknown("VOUT while EN is unknown", vout_dc);
        en_dc = 0;
        #100;
        expect_unknown = 0;
        check("VOUT after EN falls from unknown (V)", vout_dc, 0.0, 1e-6);
        check("VIN current after EN falls from unknown (A)", ivin_dc, IOFF, 1e-12);
        en_dc = 1;
        #(8 * TAUSS * 1e9);
        check("VOUT after EN rises again (V)", vout_dc, VOUT1, 0.01 * VOUT1);

        // an unknown bias current gives an unknown output, not regulation
        expect_unknown = 1;
        ibias_dc = 0.0 / 0.0;
        #100;
        check_unknown("VOUT while IBIAS is unknown", vout_dc);
        check_unknown("VIN current while IBIAS is unknown", ivin_dc);
        #1000;
        check_unknown("VOUT 1 us into an unknown IBIAS", vout_dc);

        if (failures == 0) begin
            $display("PASS");
            $finish;
        end
        $fatal(1, "%0d checks failed", failures);
    end

endmodule
