// Flip sequencer

`timescale 1ns / 1ps

module flip_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] state_log2,
    input  logic [3:0] blank,
    input  logic       ovr,
    output logic       flip,
    output logic       valid,
    output logic       done
);

    // Synchronise the reset release
    logic reset_meta, reset_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // Synchronise OVR
    logic ovr_meta, ovr_sync;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            ovr_meta <= 1'b0;
            ovr_sync <= 1'b0;
        end else begin
            ovr_meta <= ovr;
            ovr_sync <= ovr_meta;
        end
    end

    // Clamp the settings
    logic [3:0]  log2_used;
    logic [3:0]  blank_used;
    logic [11:0] last_period;

    always_comb begin
        if (state_log2 < 4'd4)
            log2_used = 4'd4;
        else if (state_log2 > 4'd12)
            log2_used = 4'd12;
        else
            log2_used = state_log2;
        blank_used  = (blank == 4'd0) ? 4'd1 : blank;
        last_period = 12'((13'd1 << log2_used) - 13'd1);
    end

    // State registers
    logic        running;
    logic        start;
    logic        held;
    logic [11:0] age;
    logic [4:0]  quiet;            // periods with OVR low, up to blank + 3

    logic [11:0] age_next;
    logic [4:0]  quiet_next;
    logic        start_exempt;

    always_comb begin
        age_next     = age + 12'd1;
        quiet_next   = ovr_sync ? 5'd0 : ((quiet == 5'd31) ? quiet : quiet + 5'd1);
        start_exempt = start && ({8'd0, blank_used} > age_next);
    end

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            running <= 1'b0;
            start   <= 1'b0;
            held    <= 1'b0;
            age     <= 12'd0;
            quiet   <= 5'd0;
            flip    <= 1'b0;
            valid   <= 1'b0;
            done    <= 1'b0;
        end else if (!running) begin
            // First set after release
            running <= 1'b1;
            start   <= 1'b1;
            age     <= 12'd0;
            quiet   <= 5'd0;
            flip    <= 1'b1;
            valid   <= 1'b0;
            done    <= 1'b0;
        end else if (held) begin
            // FLIP held low until OVR has been low for the blank
            done  <= 1'b0;
            valid <= 1'b0;
            if (quiet_next >= {1'b0, blank_used}) begin
                held  <= 1'b0;
                flip  <= 1'b1;
                age   <= 12'd0;
                quiet <= 5'd0;
            end else begin
                quiet <= quiet_next;
            end
        end else if (ovr_sync && !start_exempt) begin
            // Over-range: force FLIP low and hold it
            held  <= 1'b1;
            start <= 1'b0;
            flip  <= 1'b0;
            valid <= 1'b0;
            done  <= 1'b0;
            quiet <= 5'd0;
        end else if (age >= last_period) begin
            // Regular edge at the end of the state
            // OVR reaches this logic two periods late, so the window closed two periods ago
            // and DONE needs OVR low from blank periods before the close up to this edge.
            start <= 1'b0;
            flip  <= ~flip;
            done  <= (quiet_next >= {1'b0, blank_used} + 5'd3);
            valid <= 1'b0;
            age   <= 12'd0;
            quiet <= 5'd0;
        end else begin
            age   <= age_next;
            quiet <= quiet_next;
            // VALID closes two periods before the edge, the synchroniser's delay
            valid <= (quiet_next >= {1'b0, blank_used}) && (age_next <= last_period - 12'd2);
            done  <= 1'b0;
        end
    end

endmodule
