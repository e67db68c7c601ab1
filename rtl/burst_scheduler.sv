// Read burst scheduler.
// A burst asked for at clk cycle c has its time zero at c plus the read latency, and its gate
// opens a given number of cycles later for one cycle per data nibble plus four, with the
// burst's codes applied two cycles ahead. The burst is closed a fixed time after its gate
// falls, once its last FIFO entry has crossed into clk. Up to four bursts are in flight, so
// the trainers ask for bursts back to back and read their results in order.

module burst_scheduler (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  read_latency,

    input  logic        want,
    input  logic [6:0]  want_value,
    input  logic [3:0]  want_gate_cycle,
    input  logic [1:0]  want_kind,
    input  logic [5:0]  want_nibbles,
    input  logic [4:0]  want_tcode,
    output logic        issued,

    output logic        read_request,
    output logic        read_pattern,
    output logic        read_directed,
    output logic [5:0]  read_nibbles,

    output logic        apply,
    output logic [6:0]  apply_value,
    output logic        gate,
    output logic        gate_tag,

    output logic        close,
    output logic [6:0]  close_value,
    output logic        closing_now,
    output logic [6:0]  closing_value,
    output logic [1:0]  close_kind,
    output logic [5:0]  close_nibbles,
    output logic        accept_tag,
    output logic [1:0]  accept_kind,
    output logic        idle
);

    // Kinds of burst that ask the controller for the gate pattern and for the directed burst
    localparam logic [1:0] PATTERN = 2'd2;
    localparam logic [1:0] DIRECTED = 2'd3;

    // Closed this many cycles after the gate falls: two synchroniser flops, the read, the
    // pairing and the checkers, with a spare cycle for an rclk edge right at the fall
    localparam logic [15:0] CLOSE_DELAY = 16'd8;
    localparam logic [15:0] APPLY_LEAD = 16'd2;

    // A burst that moves tcode has its apply pulse this many cycles ahead of its gate instead, and
    // waits as much longer behind the burst before it, because vtrip needs up to 4.8 ns to settle
    // after a step. The codes change a cycle after the pulse, so tcode leads the gate by 5 ns.
    // Bursts at an unchanged tcode keep the short lead.
    localparam logic [15:0] SETTLE_LEAD = 16'd11;
    localparam logic [7:0]  SETTLE_WAIT = 8'(SETTLE_LEAD - APPLY_LEAD);

    logic [6:0]  burst_value [4];
    logic [1:0]  burst_kind [4];
    logic [5:0]  burst_nibbles [4];
    logic        burst_tag [4];
    logic [15:0] burst_rise [4];
    logic        burst_settle [4];
    logic [4:0] last_tcode;
    logic [7:0] settle_spacing;
    logic [1:0] issue_slot, gate_slot, close_slot;
    logic [2:0] count;
    logic [2:0] opened;        // issued bursts whose gate has not opened
    logic [15:0] now;
    logic [15:0] time_zero;    // now plus the read latency, a cycle ahead to keep the adder off the issue path
    logic [11:0] time_zero_up; // time_zero's upper twelve bits plus one, for a carry out of the gate cycle
    logic [7:0] spacing;
    logic       next_tag;
    logic [6:0] gate_left;
    logic       closing;
    logic [15:0] close_time;

    wire moves_tcode = want_tcode != last_tcode;
    wire can_issue = want && spacing == '0 && count != 3'd4 && (!moves_tcode || settle_spacing == '0);
    wire [15:0] rise = burst_rise[gate_slot];
    wire [15:0] lead = burst_settle[gate_slot] ? SETTLE_LEAD : APPLY_LEAD;
    wire        open_now = opened != '0 && !gate && now == rise;
    wire        close_now = closing && now == close_time;
    wire        issue_now = can_issue && !issued;

    // The gate cycle adds to time_zero's low four bits only; a carry takes the upper bits from
    // time_zero_up, so no carry chain runs from the trainers' codes to burst_rise.
    wire [4:0]  rise_low = {1'b0, time_zero[3:0]} + {1'b0, want_gate_cycle};
    wire [15:0] rise_next = {rise_low[4] ? time_zero_up : time_zero[15:4], rise_low[3:0]};
    wire [15:0] time_zero_next = now + 16'(read_latency) + 16'd1;

    assign idle = count == '0 && !want;
    // What close_value takes at the next edge, for copies of it elsewhere
    assign closing_now = close_now;
    assign closing_value = burst_value[close_slot];
    assign accept_tag = burst_tag[close_slot];
    assign accept_kind = burst_kind[close_slot];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int slot = 0; slot < 4; slot++) begin
                burst_value[slot]   <= '0;
                burst_kind[slot]    <= '0;
                burst_nibbles[slot] <= '0;
                burst_tag[slot]     <= 1'b0;
                burst_rise[slot]    <= '0;
                burst_settle[slot]  <= 1'b0;
            end
            last_tcode    <= 5'd16;
            settle_spacing <= '0;
            issue_slot    <= '0;
            gate_slot     <= '0;
            close_slot    <= '0;
            count         <= '0;
            opened        <= '0;
            now           <= '0;
            time_zero     <= '0;
            time_zero_up  <= 12'd1;
            spacing       <= '0;
            next_tag      <= 1'b0;
            gate_left     <= '0;
            closing       <= 1'b0;
            close_time    <= '0;
            issued        <= 1'b0;
            read_request  <= 1'b0;
            read_pattern  <= 1'b0;
            read_directed <= 1'b0;
            read_nibbles  <= '0;
            apply         <= 1'b0;
            apply_value   <= '0;
            gate          <= 1'b0;
            gate_tag      <= 1'b0;
            close         <= 1'b0;
            close_value   <= '0;
            close_kind    <= '0;
            close_nibbles <= '0;
        end else begin
            now          <= now + 16'd1;
            time_zero    <= time_zero_next;
            time_zero_up <= 12'((now + 16'(read_latency) + 16'd17) >> 4);
            issued       <= 1'b0;
            read_request <= 1'b0;
            apply        <= 1'b0;
            close        <= 1'b0;

            if (spacing != '0) spacing <= spacing - 8'd1;
            if (settle_spacing != '0) settle_spacing <= settle_spacing - 8'd1;

            // Issue
            if (issue_now) begin
                burst_value[issue_slot]   <= want_value;
                burst_kind[issue_slot]    <= want_kind;
                burst_nibbles[issue_slot] <= want_nibbles;
                burst_tag[issue_slot]     <= next_tag;
                burst_rise[issue_slot]    <= rise_next;
                burst_settle[issue_slot]  <= moves_tcode;
                last_tcode   <= want_tcode;
                issue_slot   <= issue_slot + 2'd1;
                next_tag     <= !next_tag;
                // Back to back: the gate of one nibble count plus four cycles, then four
                // cycles of static postamble and preamble before the next gate
                spacing      <= 8'(want_nibbles) + 8'd7;
                settle_spacing <= 8'(want_nibbles) + 8'd7 + SETTLE_WAIT;
                issued       <= 1'b1;
                read_request <= 1'b1;
                read_pattern <= want_kind == PATTERN;
                read_directed <= want_kind == DIRECTED;
                read_nibbles <= want_nibbles;
            end

            // Codes, then the gate
            if (opened != '0 && !gate && now == rise - lead) begin
                apply       <= 1'b1;
                apply_value <= burst_value[gate_slot];
            end
            if (open_now) begin
                gate      <= 1'b1;
                gate_tag  <= burst_tag[gate_slot];
                gate_left <= 7'(burst_nibbles[gate_slot]) + 7'd3;
                gate_slot <= gate_slot + 2'd1;
            end else if (gate) begin
                if (gate_left == '0) begin
                    gate       <= 1'b0;
                    closing    <= 1'b1;
                    close_time <= now + CLOSE_DELAY;
                end else begin
                    gate_left <= gate_left - 7'd1;
                end
            end

            // Close
            if (close_now) begin
                closing       <= 1'b0;
                close         <= 1'b1;
                close_value   <= burst_value[close_slot];
                close_kind    <= burst_kind[close_slot];
                close_nibbles <= burst_nibbles[close_slot];
                close_slot    <= close_slot + 2'd1;
            end

            count  <= count + 3'(issue_now) - 3'(close_now);
            opened <= opened + 3'(issue_now) - 3'(open_now);
        end
    end

endmodule
