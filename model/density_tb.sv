// Long code-density record of the model: a coherent sine slightly beyond the window
`timescale 1ns/1ps

`ifndef MODEL_PARAMS
`define MODEL_PARAMS "tyrwin_model.params"
`endif

module density_tb #(
    parameter int  SAMPLES = 65536,
    parameter int  CYCLES = 1021,
    parameter real OFFSET = 0.9,
    parameter real AMPLITUDE = 0.140
);

    localparam real HALF_PERIOD = 10.0;
    localparam real PI = 3.14159265358979;

    real  VIN = OFFSET;
    logic CLK = 1'b0;
    logic PD = 1'b0;
    logic D0, D1, D2, D3, READY;

    // Icarus cannot bind a string parameter to another parameter, so the path comes as a macro.
    tyrwin_model #(.PARAMS(`MODEL_PARAMS)) dut (
        .VIN(VIN), .CLK(CLK), .PD(PD),
        .D0(D0), .D1(D1), .D2(D2), .D3(D3), .READY(READY)
    );

    always #(HALF_PERIOD) CLK = ~CLK;

    initial begin
        string path;
        int    file;
        real   previous;

        if (!$value$plusargs("codes=%s", path)) $fatal(1, "density_tb: no +codes=PATH");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "density_tb: cannot write %s", path);
        $fdisplay(file, "# samples %0d cycles %0d offset %.6f amplitude %.6f", SAMPLES, CYCLES, OFFSET, AMPLITUDE);

        // power-down, then wait for READY
        #2 PD = 1'b1;
        #50 PD = 1'b0;
        wait (READY === 1'b1);

        // one sample an edge; the code of each comes out on the edge after it
        for (int i = 0; i <= SAMPLES; i++) begin
            @(negedge CLK);
            previous = VIN;
            VIN = OFFSET + AMPLITUDE * $sin(2.0 * PI * CYCLES * i / SAMPLES);
            @(posedge CLK);
            #2 if (i > 0) $fdisplay(file, "%.9f %b", previous, {D3, D2, D1, D0});
        end
        $fclose(file);
        $finish;
    end

endmodule
