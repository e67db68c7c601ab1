// Word builder: pairs FIFO entries into 64-bit byte words.
// The entry with the first-nibble flag always starts a new pair, so an unpaired entry left
// from the burst before is dropped there. Only entries of the burst being collected are
// taken, which keeps the next burst in the FIFO until the scheduler has closed this one.

module word_builder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [33:0] head,
    input  logic        head_valid,
    input  logic        accept_tag,
    output logic        take,
    output logic [63:0] word,
    output logic        word_strobe,
    output logic [5:0]  word_index,
    output logic        holding
);

    logic [31:0] half;
    logic [5:0]  next_index;

    wire [31:0] nibbles   = head[31:0];
    wire        first     = head[32];
    wire        tag       = head[33];

    assign take = head_valid && tag == accept_tag;

    // Word bit 8*t + b is DQ b in UI t. Word 0 of a burst pairs the demux's stale entry with
    // the preamble nibble, and data starts at word 1.
    function automatic logic [63:0] interleave(input logic [31:0] early, input logic [31:0] late);
        for (int ui = 0; ui < 4; ui++) begin
            for (int line = 0; line < 8; line++) begin
                interleave[8 * ui + line]       = early[4 * line + ui];
                interleave[8 * (ui + 4) + line] = late[4 * line + ui];
            end
        end
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            half        <= '0;
            holding     <= 1'b0;
            next_index  <= '0;
            word        <= '0;
            word_strobe <= 1'b0;
            word_index  <= '0;
        end else begin
            word_strobe <= 1'b0;
            if (take) begin
                // R1: the first-nibble flag restarts the pairing and drops a leftover entry
                if (first) begin
                    half       <= nibbles;
                    holding    <= 1'b1;
                    next_index <= '0;
                end else if (holding) begin
                    word        <= interleave(half, nibbles);
                    word_strobe <= 1'b1;
                    word_index  <= next_index;
                    next_index  <= next_index + 6'd1;
                    holding     <= 1'b0;
                end else begin
                    half    <= nibbles;
                    holding <= 1'b1;
                end
            end
        end
    end

endmodule
