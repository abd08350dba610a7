// Line, load and supply-ripple sweeps of the model in the benches' surroundings

`timescale 1ns / 1ps

module ldo_sweep_tb;

    // model time step (ns), set at compile time with -Pldo_sweep_tb.DT=...
    parameter real DT = 1.0;

    localparam real PI = 3.14159265358979;
    localparam int MAX_POINTS = 1000;
    localparam int MAX_SAMPLES = 100000;

    real vdd, vin, vout, iload, load, ivin;
    real amplitude, frequency, sine_start;
    bit sine_on;
    string mode, out_file;
    int out;

    ldo #(
`include "ldo_params.svh"
        , .DT(DT)
    ) dut (.VIN(vin), .VSS(0.0), .VOUT(vout), .VSNS(vout), .VREF(0.9), .IBIAS(1e-6),
           .EN(1'b1), .ILOAD(load), .IVIN(ivin));

    // The bias current is drawn from the source ahead of the 0.5 Ohm, as in
    // the benches, and IVIN leaves it out, so only IVIN drops across it.
    always #(DT) begin
        real source;
        source = vdd;
        if (sine_on) source += amplitude * $sin(2.0 * PI * frequency * ($realtime - sine_start) * 1e-9);
        vin = source - 0.5 * ivin;
        load = iload * ((vout > 0.3) ? 1.0 : (vout > 0.0) ? vout / 0.3 : 0.0);
    end

    always #1000 begin
        if (vout != vout || ivin != ivin) $fatal(1, "unknown output at %0t ps", $time);
    end

    function automatic real plusarg_real(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "no +%s=VALUE", name);
        return value;
    endfunction

    // DC points from a file of "vdd iload" lines, each held for HOLD seconds;
    // VOUT is written at three instants a quarter of HOLD apart at the end
    task automatic dc_points;
        string points_file;
        int points, count, index;
        real hold, quarter, v1, v2, v3;
        if (!$value$plusargs("points=%s", points_file)) $fatal(1, "no +points=FILE");
        hold = plusarg_real("hold") * 1e9;
        quarter = hold / 4;
        points = $fopen(points_file, "r");
        if (points == 0) $fatal(1, "cannot read %s", points_file);
        $fdisplay(out, "point vdd iload vout1 vout2 vout3");

        index = 0;
        repeat (MAX_POINTS) begin
            count = $fscanf(points, "%f %f\n", vdd, iload);
            if (count != 2) break;
            index++;
            #(hold - 2 * quarter);
            v1 = vout;
            #(quarter);
            v2 = vout;
            #(quarter);
            v3 = vout;
            $fdisplay(out, "%0d %.6f %.6e %.12e %.12e %.12e", index, vdd, iload, v1, v2, v3);
        end
        if (count != -1 || index == 0) $fatal(1, "%s: point %0d is not two numbers", points_file, index + 1);
        $fclose(points);
    endtask

    // Sine on the source: settle at DC, start the sine, settle again, then
    // write VIN and VOUT at SAMPLES instants a period over PERIODS whole periods
    task automatic sine;
        real settle, period, start;
        int periods, samples;
        vdd = plusarg_real("vdd");
        iload = plusarg_real("iload");
        frequency = plusarg_real("freq");
        amplitude = plusarg_real("amp");
        settle = plusarg_real("settle") * 1e9;
        if (!$value$plusargs("periods=%d", periods) || periods < 1) $fatal(1, "no +periods=COUNT");
        if (!$value$plusargs("samples=%d", samples) || samples < 4) $fatal(1, "no +samples=COUNT");
        if (periods * samples > MAX_SAMPLES) $fatal(1, "more than %0d samples", MAX_SAMPLES);
        period = 1e9 / frequency;
        $fdisplay(out, "time v(vin) v(vout)");

        #(settle);
        sine_start = $realtime;
        sine_on = 1;
        #(settle);

        start = $realtime;
        for (int k = 0; k <= periods * samples; k++) begin
            #(start + k * period / samples - $realtime);
            $fdisplay(out, "%.12e %.12e %.12e", $realtime * 1e-9, vin, vout);
        end
    endtask

    initial begin
        vdd = 1.8;
        iload = 0.0;
        vin = vdd;
        load = 0.0;
        sine_on = 0;
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no +mode=dc|sine");
        if (!$value$plusargs("out=%s", out_file)) $fatal(1, "no +out=FILE");
        out = $fopen(out_file, "w");
        if (out == 0) $fatal(1, "cannot write %s", out_file);

        if (mode == "dc") dc_points;
        else if (mode == "sine") sine;
        else $fatal(1, "unknown +mode=%s", mode);

        $fclose(out);
        $finish;
    end

endmodule
