// Self-checking testbench of tyrwin_encoder, for the RTL or the gate-level netlist
`timescale 1ns/1ps

module encoder_tb;

    localparam real HALF_PERIOD = 10.0;
    localparam int  REPORTED = 30;

    logic [15:1] therm = '0;
    logic        CKE = 1'b0;
    logic        PD = 1'b0;
    logic        D0, D1, D2, D3, READY;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;
    int edges = 0;
    bit reset_seen = 0;

    tyrwin_encoder dut (
        .T1(therm[1]), .T2(therm[2]), .T3(therm[3]), .T4(therm[4]), .T5(therm[5]),
        .T6(therm[6]), .T7(therm[7]), .T8(therm[8]), .T9(therm[9]), .T10(therm[10]),
        .T11(therm[11]), .T12(therm[12]), .T13(therm[13]), .T14(therm[14]), .T15(therm[15]),
        .CKE(CKE), .PD(PD),
        .D0(D0), .D1(D1), .D2(D2), .D3(D3), .READY(READY)
    );

    wire [3:0] code = {D3, D2, D1, D0};

    function automatic logic [15:1] clean(input int n);
        return 15'((1 << n) - 1);
    endfunction

    `include "output_checks.svh"

    // One clock cycle. It enters and leaves 4 ns after a rising CKE edge. The thermometer changes 5 ns after
    // the edge, as the SR latches do after the strobe, and the next edge registers it.
    task automatic cycle(input logic [15:1] value, input int expected_code, input string what);
        #1 therm = value;
        #(HALF_PERIOD - 5) CKE = 1'b0;
        #(HALF_PERIOD) CKE = 1'b1;
        edges++;
        #4 check(what, expected_code, edges >= 10);
    endtask

    // PD high with the clock stopped, as the clock gate holds CKE low. The latches clear T meanwhile.
    task automatic power_down(input int cycles);
        PD = 1'b1;
        therm = '0;
        reset_seen = 1;
        for (int i = 0; i < cycles; i++) begin
            #(HALF_PERIOD / 2) check("power-down", 0, 0);
            #(HALF_PERIOD / 2) CKE = 1'b0;
            #(HALF_PERIOD);
        end
        PD = 1'b0;
        edges = 0;
    endtask

    // unknown outputs between checks
    always @(negedge CKE) begin
        if (reset_seen && (^{code, READY}) === 1'bx) begin
            unknown_outputs++;
            $display("%t: unknown output at the falling CKE edge", $time);
        end
    end

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // reset after time zero with the clock stopped
        #3 power_down(5);
        #7;

        // release and READY count, codes changing meanwhile
        for (int i = 1; i <= 20; i++) begin
            cycle(clean(i % 16), i % 16, "after release");
        end

        // every thermometer code
        for (int n = 0; n <= 15; n++) begin
            cycle(clean(n), n, $sformatf("code %0d", n));
        end
        for (int n = 15; n >= 0; n--) begin
            cycle(clean(n), n, $sformatf("code %0d down", n));
        end

        // every single flipped bit
        for (int n = 0; n <= 15; n++) begin
            for (int k = 1; k <= 15; k++) begin
                cycle(clean(n) ^ (15'(1) << (k - 1)), bubble_code(n, k), $sformatf("code %0d flip %0d", n, k));
            end
        end

        // PD raised between edges clears at once
        cycle(clean(13), 13, "before power-down");
        #2 PD = 1'b1;
        therm = '0;
        #3 check("asynchronous clear", 0, 0);
        #(HALF_PERIOD - 5) CKE = 1'b0;
        power_down(3);
        #4;
        for (int i = 1; i <= 12; i++) begin
            cycle(clean(15 - i), 15 - i, "after second release");
        end

        // PD pulse shorter than a cycle, with no rising edge inside
        #2 PD = 1'b1;
        therm = '0;
        #3 check("short pulse", 0, 0);
        #3 PD = 1'b0;
        edges = 0;
        #(HALF_PERIOD - 6) CKE = 1'b0;
        #(HALF_PERIOD) CKE = 1'b1;
        edges++;
        #4 check("edge 1 after short pulse", 0, 0);
        for (int i = 2; i <= 14; i++) begin
            cycle(clean(i), i, "after short pulse");
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
