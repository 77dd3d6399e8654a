// Testbench of the LNA's control register: reset state, shift order and LATCH.
`timescale 1ns/1ps
module control_tb;
    reg sclk = 0, sdi = 0, latch = 0, rst_n = 1;
    wire pd;
    wire [2:0] trim;
    integer errors = 0;

    control dut (.sclk(sclk), .sdi(sdi), .latch(latch), .rst_n(rst_n), .pd(pd), .trim(trim));

    task expect_outputs(input expected_pd, input [2:0] expected_trim, input [8*24-1:0] label);
        if (pd !== expected_pd || trim !== expected_trim) begin
            $display("FAIL %0s: pd %b trim %b, expected pd %b trim %b", label, pd, trim, expected_pd, expected_trim);
            errors = errors + 1;
        end
    endtask

    task shift_word(input [3:0] word);
        integer bit_index;
        for (bit_index = 3; bit_index >= 0; bit_index = bit_index - 1) begin
            sdi = word[bit_index];
            #5 sclk = 1;
            #5 sclk = 0;
        end
    endtask

    task load(input [3:0] word);
        begin
            shift_word(word);
            #5 latch = 1;
            #5 latch = 0;
        end
    endtask

    initial begin
        #1 rst_n = 0;
        #4 rst_n = 1;
        expect_outputs(1'b1, 3'b100, "reset");
        shift_word(4'b0011);
        expect_outputs(1'b1, 3'b100, "shifted, not latched");
        #5 latch = 1;
        #5 latch = 0;
        expect_outputs(1'b0, 3'b011, "latched 0011");
        load(4'b1110);
        expect_outputs(1'b1, 3'b110, "latched 1110");
        load(4'b0001);
        expect_outputs(1'b0, 3'b001, "latched 0001");
        load(4'b0100);
        expect_outputs(1'b0, 3'b100, "latched 0100");
        if (errors == 0)
            $display("PASS control register");
        $finish;
    end
endmodule
