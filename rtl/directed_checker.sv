// Directed training burst: its data bits and their check on every line.
// The burst carries 32 data bits of two-UI pulses of both values and both parities, each after
// the longest run that fits, the first after the preamble's ones. Every line gets the same bits,
// and a data bit read wrong marks its line's even or odd half of the burst.

module directed_checker (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [63:0] word,
    input  logic        word_strobe,
    input  logic [5:0]  word_index,
    input  logic        enable,
    input  logic        burst_clear,
    output logic [7:0]  even_wrong,
    output logic [7:0]  odd_wrong
);

    // Data bit 0 is the most significant, so the bits read in time order. The model's tables
    // are written on the same bits.
    localparam logic [31:0] PATTERN = 32'b0011_1111_1001_0000_0000_1100_0000_0110;
    localparam int WORDS = 4;

    wire data_word = word_strobe && enable && word_index != '0 && word_index <= 6'(WORDS);
    wire [1:0] slot = 2'(word_index - 6'd1);

    logic [7:0] even_now, odd_now;

    always_comb begin
        even_now = '0;
        odd_now  = '0;
        for (int ui = 0; ui < 8; ui++) begin
            for (int line = 0; line < 8; line++) begin
                if (word[8 * ui + line] != PATTERN[31 - 8 * int'(slot) - ui]) begin
                    if (ui % 2 == 0) even_now[line] = 1'b1;
                    else             odd_now[line]  = 1'b1;
                end
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            even_wrong <= '0;
            odd_wrong  <= '0;
        end else if (burst_clear) begin
            even_wrong <= '0;
            odd_wrong  <= '0;
        end else if (data_word) begin
            even_wrong <= even_wrong | even_now;
            odd_wrong  <= odd_wrong | odd_now;
        end
    end

endmodule
