// Long record of the model on a buck converter's output, divided into the window
`timescale 1ns/1ps

`ifndef MODEL_PARAMS
`define MODEL_PARAMS "tyrwin_model.params"
`endif

module buck_tb #(
    parameter int  CONVERSIONS = 20000,
    parameter real LEVEL = 0.9,
    parameter real RIPPLE = 0.048,
    parameter real RIPPLE_NS = 1000.0,
    parameter real STEP_NS = 200000.0,
    parameter real STEP = -0.040,
    parameter real RECOVERY_NS = 20000.0
);

    localparam real HALF_PERIOD = 10.0;

    real  VIN = LEVEL;
    logic CLK = 1'b0;
    logic PD = 1'b0;
    logic D0, D1, D2, D3, READY;

    // Icarus cannot bind a string parameter to another parameter, so the path comes as a macro.
    tyrwin_model #(.PARAMS(`MODEL_PARAMS)) dut (
        .VIN(VIN), .CLK(CLK), .PD(PD),
        .D0(D0), .D1(D1), .D2(D2), .D3(D3), .READY(READY)
    );

    always #(HALF_PERIOD) CLK = ~CLK;

    // 1.8 V output halved: level, triangular inductor ripple (peak to peak) and a load step that the
    // loop pulls back with one time constant
    function automatic real output_at(input real t);
        real phase;
        real v;

        phase = t / RIPPLE_NS - $floor(t / RIPPLE_NS);
        v = LEVEL + RIPPLE * (phase < 0.5 ? 2.0 * phase - 0.5 : 1.5 - 2.0 * phase);
        if (t >= STEP_NS) v += STEP * $exp(-(t - STEP_NS) / RECOVERY_NS);
        return v;
    endfunction

    initial begin
        string path;
        int    file;
        real   previous;
        real   sampled_at;
        real   t;

        if (!$value$plusargs("codes=%s", path)) $fatal(1, "buck_tb: no +codes=PATH");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "buck_tb: cannot write %s", path);
        $fdisplay(file, "# conversions %0d ripple_ns %.1f step_ns %.1f", CONVERSIONS, RIPPLE_NS, STEP_NS);
        $fdisplay(file, "# time_ns vin code");

        #2 PD = 1'b1;
        #50 PD = 1'b0;
        wait (READY === 1'b1);

        // VIN follows the output, sampled at every rising edge
        for (int i = 0; i <= CONVERSIONS; i++) begin
            @(negedge CLK);
            previous = VIN;
            sampled_at = t;
            t = i * 2.0 * HALF_PERIOD;
            VIN = output_at(t);
            @(posedge CLK);
            #2 if (i > 0) $fdisplay(file, "%.1f %.9f %b", sampled_at, previous, {D3, D2, D1, D0});
        end
        $fclose(file);
        $finish;
    end

endmodule
