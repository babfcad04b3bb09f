// Thermometer-to-binary encoder of the TYRWIN flash converter.
// The SR latches hold the thermometer code for the whole cycle, so we take it as it is, remove single bubbles
// with a majority of three and encode the corrected code block by block. D and READY are registered
// on CKE. PD clears everything asynchronously, and READY comes up on the tenth CKE edge after PD falls.

module tyrwin_encoder (
    input  logic T1,
    input  logic T2,
    input  logic T3,
    input  logic T4,
    input  logic T5,
    input  logic T6,
    input  logic T7,
    input  logic T8,
    input  logic T9,
    input  logic T10,
    input  logic T11,
    input  logic T12,
    input  logic T13,
    input  logic T14,
    input  logic T15,
    input  logic CKE,
    input  logic PD,
    output logic D0,
    output logic D1,
    output logic D2,
    output logic D3,
    output logic READY
);

    logic [16:0] thermometer;
    logic [16:0] corrected;
    logic [3:0]  code;
    logic [3:0]  code_q;
    logic [1:0]  sync;
    logic [2:0]  count;
    logic        ready_q;

    // bubble correction
    assign thermometer = {1'b0, T15, T14, T13, T12, T11, T10, T9, T8, T7, T6, T5, T4, T3, T2, T1, 1'b1};

    assign corrected[0]  = 1'b1;
    assign corrected[16] = 1'b0;
    for (genvar k = 1; k <= 15; k++) begin : g_majority
        assign corrected[k] = (thermometer[k-1] & thermometer[k]) | (thermometer[k-1] & thermometer[k+1])
                            | (thermometer[k] & thermometer[k+1]);
    end

    // thermometer to binary
    // Bit b is set where the code lies in an odd block of 2^b steps, which for a thermometer code is one test of
    // the two block ends. The corrected code is a thermometer for any single bubble.
    for (genvar b = 0; b < 4; b++) begin : g_bit
        logic [15:0] block;
        for (genvar m = 1; m < 16; m += 2) begin : g_block
            if (m * (1 << b) < 16) begin : g_used
                assign block[m] = corrected[m * (1 << b)] & ~corrected[(m + 1) * (1 << b) > 16 ? 16 : (m + 1) * (1 << b)];
            end else begin : g_unused
                assign block[m] = 1'b0;
            end
        end
        for (genvar m = 0; m < 16; m += 2) begin : g_even
            assign block[m] = 1'b0;
        end
        assign code[b] = |block;
    end

    // PD synchroniser
    always_ff @(posedge CKE or posedge PD) begin
        if (PD) sync <= 2'b11;
        else    sync <= {sync[0], 1'b0};
    end

    // output code
    always_ff @(posedge CKE or posedge PD) begin
        if (PD) code_q <= '0;
        else    code_q <= code;
    end

    // READY counter
    // The synchroniser releases after edge 2, the counter reaches 7 at edge 9 and READY sets on edge 10.
    always_ff @(posedge CKE or posedge PD) begin
        if (PD) begin
            count   <= '0;
            ready_q <= 1'b0;
        end else if (!sync[1] && !ready_q) begin
            count   <= count + 3'd1;
            ready_q <= (count == 3'd7);
        end
    end

    assign {D3, D2, D1, D0} = code_q;
    assign READY = ready_q;

endmodule
