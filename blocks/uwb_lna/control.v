// Shift register of the LNA's power-down and trim bits.
module control (
    input  wire       sclk,
    input  wire       sdi,
    input  wire       latch,
    input  wire       rst_n,
    output reg        pd,
    output reg  [2:0] trim
);
    reg [3:0] shift;

    always @(posedge sclk or negedge rst_n)
        if (!rst_n)
            shift <= 4'b1100;
        else
            shift <= {shift[2:0], sdi};

    always @(posedge latch or negedge rst_n)
        if (!rst_n) begin
            pd   <= 1'b1;
            trim <= 3'b100;
        end else begin
            pd   <= shift[3];
            trim <= shift[2:0];
        end
endmodule
