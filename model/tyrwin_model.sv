// Real-number model of TYRWIN for loop simulations
// The front end is reduced to its equations: the held voltage is VIN at the rising CLK edge plus the
// sampler's pedestal, and comparator k reports held > transition_k once the strobe has come. The
// thermometer then drives the encoder RTL itself. Pedestal, transitions and wake-up time come from a
// parameter file written by the bench that runs the model.
`timescale 1ns/1ps

module tyrwin_model #(
    parameter string PARAMS = "tyrwin_model.params",
    parameter real STROBE_NS = 5.0
) (
    input  real  VIN,
    input  logic CLK,
    input  logic PD,
    output logic D0,
    output logic D1,
    output logic D2,
    output logic D3,
    output logic READY
);

    localparam int LEVELS = 5;

    real transition [1:15];
    real pedestal_vin [LEVELS];
    real pedestal [LEVELS];
    real wakeup_ns;

    logic [15:1] thermometer = '0;
    logic        gate_open = 1'b0;
    logic        CKE;
    real         release_time = 0.0;
    real         held;
    int          sample = 0;

    // parameter file
    // Lines are 'transition K VOLTS', 'pedestal VIN_VOLTS PEDESTAL_VOLTS' (five, rising input) and
    // 'wakeup_ns NS'; '#' starts a comment line.
    initial begin : read_params
        int    file;
        int    fields;
        int    index;
        int    count;
        int    transitions_read;
        string key;
        string line;
        real   first;
        real   second;

        count = 0;
        transitions_read = 0;
        wakeup_ns = -1.0;
        file = $fopen(PARAMS, "r");
        if (file == 0) $fatal(1, "tyrwin_model: cannot open %s", PARAMS);
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0) break;
            if (line.len() < 2 || line[0] == "#") continue;
            fields = $sscanf(line, "%s %f %f", key, first, second);
            if (key == "transition" && fields == 3) begin
                index = $rtoi(first);
                if (index < 1 || index > 15) $fatal(1, "tyrwin_model: bad line in %s: %s", PARAMS, line);
                transition[index] = second;
                transitions_read++;
            end else if (key == "pedestal" && fields == 3 && count < LEVELS) begin
                pedestal_vin[count] = first;
                pedestal[count] = second;
                count++;
            end else if (key == "wakeup_ns" && fields == 2) begin
                wakeup_ns = first;
            end else begin
                $fatal(1, "tyrwin_model: bad line in %s: %s", PARAMS, line);
            end
        end
        $fclose(file);
        if (transitions_read != 15 || count != LEVELS || wakeup_ns < 0.0)
            $fatal(1, "tyrwin_model: %s needs 15 transitions, %0d pedestals and wakeup_ns", PARAMS, LEVELS);
        for (int k = 1; k < LEVELS; k++)
            if (pedestal_vin[k] <= pedestal_vin[k-1]) $fatal(1, "tyrwin_model: pedestal levels must rise");
    end

    // pedestal against input, held at the end values outside the five levels
    function automatic real pedestal_at(input real vin);
        if (vin <= pedestal_vin[0]) return pedestal[0];
        for (int k = 1; k < LEVELS; k++)
            if (vin <= pedestal_vin[k])
                return pedestal[k-1] + (pedestal[k] - pedestal[k-1])
                       * (vin - pedestal_vin[k-1]) / (pedestal_vin[k] - pedestal_vin[k-1]);
        return pedestal[LEVELS-1];
    endfunction

    // clock gate
    // It opens and closes only while CLK is low, so the encoder sees whole pulses only.
    always @(CLK or PD)
        if (PD) gate_open = 1'b0;
        else if (!CLK) gate_open = 1'b1;

    assign CKE = CLK & gate_open;

    // power-down and wake-up
    // The latches are cleared while PD is high. A sample taken before the bias has settled gives an
    // all-zero thermometer, never an unknown.
    always @(negedge PD) release_time = $realtime;

    always @(posedge PD) begin
        sample++;
        thermometer <= '0;
    end

    // sample, strobe and comparators
    always @(posedge CLK) begin : convert
        int   this_sample;
        logic [15:1] decision;

        if (!PD) begin
            held = VIN + pedestal_at(VIN);
            for (int k = 1; k <= 15; k++) decision[k] = held > transition[k];
            if ($realtime < release_time + wakeup_ns) decision = '0;
            sample++;
            this_sample = sample;
            #(STROBE_NS);
            if (!PD && this_sample == sample) thermometer = decision;
        end
    end

    tyrwin_encoder encoder (
        .T1(thermometer[1]), .T2(thermometer[2]), .T3(thermometer[3]), .T4(thermometer[4]),
        .T5(thermometer[5]), .T6(thermometer[6]), .T7(thermometer[7]), .T8(thermometer[8]),
        .T9(thermometer[9]), .T10(thermometer[10]), .T11(thermometer[11]), .T12(thermometer[12]),
        .T13(thermometer[13]), .T14(thermometer[14]), .T15(thermometer[15]),
        .CKE(CKE), .PD(PD),
        .D0(D0), .D1(D1), .D2(D2), .D3(D3), .READY(READY)
    );

endmodule
