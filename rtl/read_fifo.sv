// Read FIFO from the demux's rclk to the host clk.
// Each rclk rising edge writes one nibble of every DQ line as a 32-bit entry, and the entry
// carries two extra bits: a first-nibble flag, set on the first write after the read gate
// rose, and the parity of the burst that opened the gate. Pointers cross the two domains in
// Gray code through two-flop synchronisers, and the read side shows its head entry ahead.

module read_fifo (
    input  logic        rclk,
    input  logic        write_rst_n,
    input  logic [31:0] q,
    input  logic        gate,
    input  logic        gate_tag,
    output logic        overflow,

    input  logic        clk,
    input  logic        rst_n,
    input  logic        take,
    output logic [33:0] head,
    output logic        head_valid,
    output logic        written
);

    localparam int DEPTH = 8;

    function automatic logic [3:0] to_gray(input logic [3:0] value);
        to_gray = value ^ (value >> 1);
    endfunction

    logic [33:0] entries [DEPTH];

    // Write side
    logic [3:0] write_count, write_gray;
    logic [3:0] read_gray;
    logic [3:0] read_gray_sync1, read_gray_sync2;
    logic       first;
    logic       full;

    assign full = write_gray == {~read_gray_sync2[3:2], read_gray_sync2[1:0]};

    // The flag is preset while the gate is low. rclk is quiet then, because the demux
    // dividers are held in reset by the same gate, so the preset never races a write.
    /* verilator lint_off SYNCASYNCNET */
    always_ff @(posedge rclk or negedge gate) begin
        if (!gate) first <= 1'b1;
        else       first <= 1'b0;
    end
    /* verilator lint_on SYNCASYNCNET */

    always_ff @(posedge rclk or negedge write_rst_n) begin
        if (!write_rst_n) begin
            write_count     <= '0;
            write_gray      <= '0;
            read_gray_sync1 <= '0;
            read_gray_sync2 <= '0;
            overflow        <= 1'b0;
        end else begin
            read_gray_sync1 <= read_gray;
            read_gray_sync2 <= read_gray_sync1;
            if (full) begin
                overflow <= 1'b1;
            end else begin
                write_count <= write_count + 4'd1;
                write_gray  <= to_gray(write_count + 4'd1);
            end
        end
    end

    always_ff @(posedge rclk) begin
        if (!full) entries[write_count[2:0]] <= {gate_tag, first, q};
    end

    // Read side
    logic [3:0] read_count;
    logic [3:0] write_gray_sync1, write_gray_sync2;

    assign head_valid = read_gray != write_gray_sync2;
    assign head = entries[read_count[2:0]];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_count       <= '0;
            read_gray        <= '0;
            write_gray_sync1 <= '0;
            write_gray_sync2 <= '0;
            written          <= 1'b0;
        end else begin
            write_gray_sync1 <= write_gray;
            write_gray_sync2 <= write_gray_sync1;
            written          <= write_gray_sync2 != write_gray_sync1;
            if (take && head_valid) begin
                read_count <= read_count + 4'd1;
                read_gray  <= to_gray(read_count + 4'd1);
            end
        end
    end

endmodule
