// Hawtrak trim register

module hawtrak_trim (
    input  logic SCLK,
    input  logic SDATA,
    input  logic LOAD,
    input  logic RST_N,
    output logic TRIM0,
    output logic TRIM1,
    output logic TRIM2,
    output logic TRIM3,
    output logic TRIM4
);

    logic [4:0] shift;

    // shift MSB first
    always_ff @(posedge SCLK or negedge RST_N) begin
        if (!RST_N)
            shift <= 5'b00000;
        else if (!LOAD)
            shift <= {shift[3:0], SDATA};
    end

    // transfer on LOAD, reset to code 16 beside the DAC midpoint
    always_ff @(posedge SCLK or negedge RST_N) begin
        if (!RST_N)
            {TRIM4, TRIM3, TRIM2, TRIM1, TRIM0} <= 5'b10000;
        else if (LOAD)
            {TRIM4, TRIM3, TRIM2, TRIM1, TRIM0} <= shift;
    end

endmodule
