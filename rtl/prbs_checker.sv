// PRBS7 checker of one DQ line (x^7 + x^6 + 1).
// The reference generator is loaded with the burst's starting state at its first data word and
// then runs free, so a slip shows as errors instead of being resynchronised. A host read starts
// from all ones and a training burst from the line's own state. Even and odd data bits are
// counted apart, per burst and in total, in saturating counters.

module prbs_checker (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  bits,
    input  logic        bits_strobe,
    input  logic        first_data,
    input  logic        training,
    input  logic [6:0]  training_start,
    input  logic        enable,
    input  logic        count_total,
    input  logic        burst_clear,
    input  logic        total_clear,
    output logic [7:0]  burst_even,
    output logic [7:0]  burst_odd,
    output logic [15:0] total_even,
    output logic [15:0] total_odd
);

    localparam logic [6:0] START = 7'h7f;

    logic [6:0] state;

    // Eight reference bits from a state, and the state after them
    function automatic logic [14:0] advance(input logic [6:0] from);
        logic [6:0] running;
        logic [7:0] bits_out;
        running = from;
        for (int ui = 0; ui < 8; ui++) begin
            bits_out[ui] = running[6] ^ running[5];
            running = {running[5:0], bits_out[ui]};
        end
        advance = {running, bits_out};
    endfunction

    function automatic logic [2:0] ones(input logic [3:0] flags);
        ones = 3'(flags[0]) + 3'(flags[1]) + 3'(flags[2]) + 3'(flags[3]);
    endfunction

    wire [14:0] reference  = advance(first_data ? (training ? training_start : START) : state);
    wire [6:0]  next_state = reference[14:8];
    wire [7:0]  errors     = bits ^ reference[7:0];
    wire [2:0]  even_count = ones({errors[6], errors[4], errors[2], errors[0]});
    wire [2:0]  odd_count  = ones({errors[7], errors[5], errors[3], errors[1]});

    function automatic logic [7:0] add8(input logic [7:0] count, input logic [2:0] more);
        logic [8:0] sum;
        sum = {1'b0, count} + 9'(more);
        add8 = sum[8] ? 8'hff : sum[7:0];
    endfunction

    function automatic logic [15:0] add16(input logic [15:0] count, input logic [2:0] more);
        logic [16:0] sum;
        sum = {1'b0, count} + 17'(more);
        add16 = sum[16] ? 16'hffff : sum[15:0];
    endfunction

    wire check = bits_strobe && enable;

    // The counts of a word are added a cycle later, which words every other clk allow
    logic       counted, counted_total;
    logic [2:0] even_pending, odd_pending;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= START;
            counted       <= 1'b0;
            counted_total <= 1'b0;
            even_pending  <= '0;
            odd_pending   <= '0;
            burst_even    <= '0;
            burst_odd     <= '0;
            total_even    <= '0;
            total_odd     <= '0;
        end else begin
            counted       <= check;
            counted_total <= check && count_total;
            even_pending  <= even_count;
            odd_pending   <= odd_count;
            if (check) state <= next_state;

            if (burst_clear) begin
                burst_even <= '0;
                burst_odd  <= '0;
            end else if (counted) begin
                burst_even <= add8(burst_even, even_pending);
                burst_odd  <= add8(burst_odd, odd_pending);
            end

            if (total_clear) begin
                total_even <= '0;
                total_odd  <= '0;
            end else if (counted_total) begin
                total_even <= add16(total_even, even_pending);
                total_odd  <= add16(total_odd, odd_pending);
            end
        end
    end

endmodule
