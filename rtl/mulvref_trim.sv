// Trim register of the mulvref reference, cleared to the untrimmed code by reset.
`timescale 1ns / 1ps

module mulvref_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       we,
    input  logic [9:0] wdata,
    output logic [9:0] trim   // value field [9:4], drift field [3:0]
);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trim <= '0;
        else if (we)
            trim <= wdata;
    end

endmodule
