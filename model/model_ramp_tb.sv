// The model on the ramp of the model bench: one line "VIN B01 .. B15" for each step
`timescale 1ns/1ps

// The model reads tyrwin_model.params from the folder that vvp runs in.
module model_ramp_tb;

    real  first_v;
    real  step_v;
    real  period_ns;
    int   steps;
    int   wake_cycles;
    real  vin = 0.0;
    real  sampled;
    logic clk = 1'b0;
    logic pd = 1'b1;

    tyrwin_model dut (
        .VIN(vin), .CLK(clk), .PD(pd),
        .D0(), .D1(), .D2(), .D3(), .READY()
    );

    initial begin
        if (!$value$plusargs("first_v=%f", first_v) || !$value$plusargs("step_v=%f", step_v)
            || !$value$plusargs("period_ns=%f", period_ns) || !$value$plusargs("steps=%d", steps)
            || !$value$plusargs("wake_cycles=%d", wake_cycles))
            $fatal(1, "model_ramp_tb: needs +first_v +step_v +period_ns +steps +wake_cycles");
        vin = first_v;

        fork
            // PD released at 5.05 ns, first rising edge at 10 ns, as in the transistor ramp
            #5.05 pd = 1'b0;

            begin
                #10.0;
                forever begin
                    clk = 1'b1;
                    #(period_ns / 2.0);
                    clk = 1'b0;
                    #(period_ns / 2.0);
                end
            end

            // step i starts 8 ns after edge wake_cycles + i and is sampled on the edge after it
            begin
                #(10.0 + wake_cycles * period_ns + 8.0);
                for (int i = 1; i < steps; i++) begin
                    #(period_ns);
                    vin = first_v + step_v * i;
                end
            end

            // each sample read 1 ns before the next edge
            begin
                #(10.0 + (wake_cycles + 1) * period_ns);
                for (int i = 0; i < steps; i++) begin
                    sampled = vin;
                    #(period_ns - 1.0);
                    $write("%.6f", sampled);
                    for (int k = 1; k <= 15; k++) $write(" %b", dut.thermometer[k]);
                    $write("\n");
                    #1.0;
                end
                $finish(0);
            end
        join
    end

endmodule
