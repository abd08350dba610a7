// Load step of the model, 100 uA to 20 mA and back with 1 us edges, in the
// step testbench's surroundings; the parameters come from ldo_params.svh

`timescale 1ns / 1ps

module ldo_step_tb;

    real vdd, vin, vout, iload, ivin, load;
    logic en;
    string out_file;
    int out;

    ldo #(
`include "ldo_params.svh"
    ) dut (.VIN(vin), .VSS(0.0), .VOUT(vout), .VSNS(vout), .VREF(0.9), .IBIAS(1e-6),
           .EN(en), .ILOAD(load), .IVIN(ivin));

    // load: the step testbench's ramps, with its compliance near 0 V
    function automatic real ramp(input real t);
        if (t < 10e-6) return 100e-6;
        if (t < 11e-6) return 100e-6 + (20e-3 - 100e-6) * (t - 10e-6) / 1e-6;
        if (t < 30e-6) return 20e-3;
        if (t < 31e-6) return 20e-3 - (20e-3 - 100e-6) * (t - 30e-6) / 1e-6;
        return 100e-6;
    endfunction

    always #0.2 begin
        iload = ramp($realtime * 1e-9);
        load = iload * ((vout > 0.3) ? 1.0 : (vout > 0.0) ? vout / 0.3 : 0.0);
        vin = vdd - 0.5 * ivin;
    end

    always #2 begin
        if (vout != vout || ivin != ivin) $fatal(1, "unknown output at %0t ps", $time);
        $fdisplay(out, "%.6e %.9e", $realtime * 1e-9, vout);
    end

    initial begin
        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "no +vdd=VOLTS");
        if (!$value$plusargs("out=%s", out_file)) $fatal(1, "no +out=FILE");
        out = $fopen(out_file, "w");
        if (out == 0) $fatal(1, "cannot write %s", out_file);
        $fdisplay(out, "time v(vout)");
        en = 1;
        vin = vdd;
        #50000;
        $fclose(out);
        $finish;
    end

endmodule
