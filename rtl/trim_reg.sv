// Serial trim register with a shadow, one per column, chained through sdo.
`timescale 1ns/1ps

module trim_reg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sdi,
    input  logic       load,
    output logic       sdo,
    output logic [4:0] trim
);

    localparam logic [4:0] MidCode = 5'd16;  // offset-binary zero of the trim DAC

    logic [4:0] shift;

    // SHIFT, MSB FIRST
    // The shift register holds while load is high. A repeated load edge then
    // reloads the same code, and sdo keeps the bit the next column expects.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            shift <= MidCode;
        end else if (!load) begin
            shift <= {shift[3:0], sdi};
        end
    end

    // SHADOW
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim <= MidCode;
        end else if (load) begin
            trim <= shift;
        end
    end

    assign sdo = shift[4];

endmodule
