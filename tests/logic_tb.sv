// Self-checking testbench of the encoder RTL inside the real-number model
`timescale 1ns/1ps

`ifndef MODEL_PARAMS
`define MODEL_PARAMS "tyrwin_model.params"
`endif

module logic_tb #(
    parameter real WAKEUP_NS = 100.0
);

    localparam real HALF_PERIOD = 10.0;
    localparam real CHECK_NS = 2.0;
    localparam real REFL = 0.772;
    localparam real LSB = 0.016;
    localparam real PI = 3.14159265358979;
    localparam int  REPORTED = 30;

    real  VIN = 0.908;
    logic CLK = 1'b0;
    logic PD = 1'b0;
    logic D0, D1, D2, D3, READY;
    bit   running = 0;
    bit   armed = 0;

    int failures = 0;
    int checks = 0;
    int unknown_outputs = 0;
    string phase = "start";

    // Icarus cannot bind a string parameter to another parameter, so the path comes as a macro.
    tyrwin_model #(.PARAMS(`MODEL_PARAMS)) dut (
        .VIN(VIN), .CLK(CLK), .PD(PD),
        .D0(D0), .D1(D1), .D2(D2), .D3(D3), .READY(READY)
    );

    wire [3:0] code = {D3, D2, D1, D0};

    // clock
    always begin
        wait (running);
        #(HALF_PERIOD) CLK = 1'b1;
        #(HALF_PERIOD) CLK = 1'b0;
    end

    // ideal code
    // Transition k lies at REFL + k LSB, written as a quotient of whole millivolts so that it equals the
    // value the model reads from its parameter file to the last bit.
    function automatic int ideal_code(input real vin);
        int n = 0;
        for (int k = 1; k <= 15; k++)
            if (vin > (772.0 + 16.0 * k) / 1000.0) n++;
        return n;
    endfunction

    `include "output_checks.svh"

    // reference
    // The sample of one edge is registered on the next. It reads 0 within WAKEUP_NS of the fall of PD, and
    // it is lost when PD rises before the next edge.
    real release_time = 0.0;
    int  edges = 0;
    int  expected = 0;

    always @(posedge PD) begin
        armed = 1;
        expected = 0;
        edges = 0;
        #1 if (PD) check("PD raised", 0, 0);
    end

    always @(negedge PD) release_time = $realtime;

    always @(posedge CLK) begin : reference
        int registered;

        if (PD) begin
            #(CHECK_NS) if (PD) check("PD high", 0, 0);
        end else begin
            edges++;
            registered = expected;
            expected = ($realtime >= release_time + WAKEUP_NS) ? ideal_code(VIN) : 0;
            #(CHECK_NS) if (!PD) check(phase, registered, edges >= 10);
        end
    end

    // unknowns between checks
    always @(negedge CLK) begin
        if (armed && (^{code, READY}) === 1'bx) begin
            unknown_outputs++;
            $display("%t: unknown output at the falling CLK edge", $time);
        end
    end

    // forced bubbles
    // Icarus forces a bit select only by a constant index to a constant value, so each thermometer bit has
    // its own force and release.
    int   bubble_bit = 0;
    event bubble_on;
    event bubble_off;

    for (genvar k = 1; k <= 15; k++) begin : g_bubble
        always @(bubble_on) begin
            if (bubble_bit == k) begin
                if (dut.thermometer[k]) force dut.thermometer[k] = 1'b0;
                else force dut.thermometer[k] = 1'b1;
            end
        end

        always @(bubble_off) begin
            if (bubble_bit == k) release dut.thermometer[k];
        end
    end

    // stimulus
    // The input changes on the falling edge, clear of the sampling edge.
    task automatic convert(input real vin, input string what);
        @(negedge CLK) VIN = vin;
        phase = what;
        @(posedge CLK);
    endtask

    function automatic real mid_code(input int n);
        return REFL + (n + 0.5) * LSB;
    endfunction

    function automatic real sine(input int i);
        return 0.9 + 0.128 * $sin(2.0 * PI * 13.0 * i / 100.0);
    endfunction

    // The force comes after the strobe of the sampling edge and holds over the next edge, which
    // registers the code with the bubble.
    task automatic bubble(input int n, input int k);
        convert(mid_code(n), $sformatf("code %0d flip %0d", n, k));
        #8 bubble_bit = k;
        -> bubble_on;
        expected = bubble_code(expected, k);
        @(posedge CLK);
        #3 -> bubble_off;
    endtask

    // offset from the next rising edge; half a period is CLK high
    task automatic pd_pulse(input real offset, input real width, input string what);
        @(posedge CLK);
        #(offset) PD = 1'b1;
        phase = what;
        #(width) PD = 1'b0;
    endtask

    task automatic sine_run(input int count, input string what);
        for (int i = 0; i < count; i++) convert(sine(i), what);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // power-down after time zero with the clock stopped
        #2 PD = 1'b1;
        #30 running = 1;
        repeat (4) @(posedge CLK);
        #4 PD = 1'b0;

        // ramp in 2 mV steps, half a millivolt off the transitions
        for (int i = 0; i <= 136; i++) convert(0.7645 + 0.002 * i, "ramp up");
        for (int i = 136; i >= 0; i--) convert(0.7645 + 0.002 * i, "ramp down");

        // middle of every code
        for (int n = 0; n <= 15; n++) repeat (3) convert(mid_code(n), $sformatf("code %0d", n));
        for (int n = 15; n >= 0; n--) convert(mid_code(n), $sformatf("code %0d down", n));

        // 6.5 MHz sine over the whole window
        sine_run(100, "sine");

        // every single bubble
        for (int n = 0; n <= 15; n++)
            for (int k = 1; k <= 15; k++) bubble(n, k);
        convert(mid_code(8), "after bubbles");

        // PD pulses
        pd_pulse(12.0, 6.0, "PD pulse inside the low phase");
        sine_run(20, "after the pulse inside the low phase");
        pd_pulse(14.0, 12.0, "PD pulse across an edge");
        sine_run(20, "after the pulse across an edge");
        pd_pulse(4.0, 20.0, "PD pulse of one period");
        sine_run(20, "after the pulse of one period");
        pd_pulse(13.0, 1000.0, "long PD");
        sine_run(20, "after the long PD");
        pd_pulse(16.0, 3.0, "short PD pulse");
        sine_run(6, "after the short pulse");
        pd_pulse(12.0, 6.0, "PD pulse before READY");
        sine_run(20, "after the pulse before READY");
        repeat (3) @(posedge CLK);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
