// Reset test of the real-number model and its encoder RTL
`timescale 1ns/1ps

`ifndef MODEL_PARAMS
`define MODEL_PARAMS "tyrwin_model.params"
`endif

module reset_tb;

    localparam real HALF_PERIOD = 10.0;
    localparam int  REPORTED = 30;

    real  VIN = 0.908;
    logic CLK = 1'b0;
    logic PD = 1'b0;
    logic D0, D1, D2, D3, READY;
    bit   running = 0;
    bit   armed = 0;

    int failures = 0;
    int checks = 0;
    int samples = 0;
    int unknown_outputs = 0;

    // Icarus cannot bind a string parameter to another parameter, so the path comes as a macro.
    tyrwin_model #(.PARAMS(`MODEL_PARAMS)) dut (
        .VIN(VIN), .CLK(CLK), .PD(PD),
        .D0(D0), .D1(D1), .D2(D2), .D3(D3), .READY(READY)
    );

    wire [4:0] outputs = {D3, D2, D1, D0, READY};

    always begin
        wait (running);
        #(HALF_PERIOD) CLK = 1'b1;
        #(HALF_PERIOD) CLK = 1'b0;
    end

    task automatic sample(input string what);
        samples++;
        if ((^outputs) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs + failures <= REPORTED)
                $display("%t %s: unknown output D=%b READY=%b", $time, what, outputs[4:1], outputs[0]);
        end
    endtask

    task automatic expect_cleared(input string what);
        checks++;
        if (outputs !== 5'b0) begin
            failures++;
            if (unknown_outputs + failures <= REPORTED)
                $display("%t %s: D=%b READY=%b, expected 0 and 0", $time, what, outputs[4:1], outputs[0]);
        end
    endtask

    // at every clock edge and a quarter period after it
    always @(CLK) begin
        if (armed) begin
            sample("clock edge");
            #(HALF_PERIOD / 2) sample("between edges");
        end
    end

    // Registers cleared in one time step update one by one, so a change is sampled 1 ps later.
    always @(outputs) begin
        if (armed) #0.001 sample("output change");
    end

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // PD after time zero with the clock stopped
        #5 PD = 1'b1;
        armed = 1;
        repeat (6) begin
            #5 sample("PD, clock stopped");
            expect_cleared("PD, clock stopped");
        end

        // clock running, PD still high
        running = 1;
        repeat (3) begin
            @(posedge CLK);
            #2 expect_cleared("PD, clock running");
        end

        // release in the low phase, then a pulse shorter than a cycle between edges
        @(negedge CLK);
        #3 PD = 1'b0;
        repeat (12) @(posedge CLK);
        @(negedge CLK);
        #2 PD = 1'b1;
        #1 expect_cleared("short PD pulse");
        #4 PD = 1'b0;
        repeat (25) @(posedge CLK);
        #(HALF_PERIOD / 2);

        $display("checks = %0d", checks);
        $display("samples = %0d", samples);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
