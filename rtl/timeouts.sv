// Training watchdogs: a step that runs too long, and a strobe that never toggles

module timeouts (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        active,
    input  logic        step_start,
    input  logic        rclk_seen,
    input  logic [15:0] step_limit,
    input  logic [15:0] strobe_limit,
    output logic        step_timeout,
    output logic        no_strobe
);

    logic [15:0] step_count, quiet_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step_count   <= '0;
            quiet_count  <= '0;
            step_timeout <= 1'b0;
            no_strobe    <= 1'b0;
        end else begin
            step_timeout <= 1'b0;
            no_strobe    <= 1'b0;

            if (!active || step_start) step_count <= '0;
            else if (step_count != 16'hffff) step_count <= step_count + 16'd1;

            // Counted from the start of training or the last rclk write, so gate settings
            // that miss the burst do not trip it while others still see strobes
            if (!active || rclk_seen) quiet_count <= '0;
            else if (quiet_count != 16'hffff) quiet_count <= quiet_count + 16'd1;

            if (active && !step_start && step_count == step_limit) step_timeout <= 1'b1;
            if (active && !rclk_seen && quiet_count == strobe_limit) no_strobe <= 1'b1;
        end
    end

endmodule
