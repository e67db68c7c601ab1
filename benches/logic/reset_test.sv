// Reset test of umari_logic for Icarus: counts output bits still X or Z after reset

`timescale 1ps / 1ps

module reset_test;

    logic            clk = 1'b0;
    logic            rst_n = 1'b0;
    logic            rclk = 1'b0;
    logic [7:0][3:0] q = '1;
    logic [5:0]      reg_address = 6'd1;
    logic [31:0]     reg_write_data = '0;
    logic            reg_write = 1'b0;

    logic            gate_in, read_request, read_pattern, read_directed, word_valid, training_done, training_fail;
    logic [1:0]      boost;
    logic [2:0]      gate_fine;
    logic [4:0]      tcode, trim;
    logic [7:0][4:0] deskew;
    logic [5:0]      read_nibbles;
    logic [31:0]     reg_read_data;
    logic [63:0]     word;

    umari_logic logic_under_test (.*);

    always #250 clk = !clk;

    function automatic int unknown_bits(input logic [255:0] value, input int width);
        int count = 0;
        for (int index = 0; index < width; index++)
            if ($isunknown(value[index])) count++;
        return count;
    endfunction

    int unknown;

    initial begin
        // Reset asserted from time zero, released between clk edges, then left idle
        repeat (4) @(posedge clk);
        #100 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #10;
        unknown = 0;
        unknown += unknown_bits(256'(gate_in), 1);
        unknown += unknown_bits(256'(gate_fine), 3);
        unknown += unknown_bits(256'(tcode), 5);
        unknown += unknown_bits(256'(trim), 5);
        unknown += unknown_bits(256'(deskew), 40);
        unknown += unknown_bits(256'(boost), 2);
        unknown += unknown_bits(256'(read_request), 1);
        unknown += unknown_bits(256'(read_pattern), 1);
        unknown += unknown_bits(256'(read_directed), 1);
        unknown += unknown_bits(256'(read_nibbles), 6);
        unknown += unknown_bits(256'(reg_read_data), 32);
        unknown += unknown_bits(256'(word), 64);
        unknown += unknown_bits(256'(word_valid), 1);
        unknown += unknown_bits(256'(training_done), 1);
        unknown += unknown_bits(256'(training_fail), 1);
        $display("reset_unknown = %0d", unknown);
        $finish(0);
    end

endmodule
