// Flip sequencer testbench

`timescale 1ns / 1ps

module flip_seq_tb;

    localparam real PERIOD = 10000.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [3:0] state_log2 = 4'd4;
    logic [3:0] blank = 4'd10;
    logic       ovr = 1'b0;
    wire        flip, valid, done;

    flip_seq dut (
        .clk(clk), .rst_n(rst_n), .state_log2(state_log2), .blank(blank),
        .ovr(ovr), .flip(flip), .valid(valid), .done(done)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Reference model, one step for each rising edge. Every output is a register, so it
    // changes on the edge at which the step decides. OVR and the reset release each pass two
    // flops, and a step reads the synchronised OVR as it stood in the period before its edge.
    integer ref_reset1 = 0, ref_reset2 = 0;
    integer ref_ovr1 = 0, ref_ovr2 = 0;
    integer ref_mode = 0;          // 0 waiting for the first set, 1 running, 2 held by OVR
    integer ref_first = 0;         // inside the first state after release
    integer ref_since = 0;         // periods since the last FLIP edge
    integer ref_low = 0;           // periods with OVR low since the later of that edge and OVR's fall
    integer ref_flip = 0, ref_valid = 0, ref_done = 0;
    integer ref_clean = 0;         // the window closed with VALID high and no OVR seen since

    function automatic integer state_length(input logic [3:0] code);
        integer n;
        n = code;
        if (n < 4) n = 4;
        if (n > 12) n = 12;
        return 1 << n;
    endfunction

    function automatic integer blank_length(input logic [3:0] code);
        return (code == 0) ? 1 : code;
    endfunction

    task automatic ref_clear;
        ref_reset1 = 0;
        ref_reset2 = 0;
        ref_ovr1 = 0;
        ref_ovr2 = 0;
        ref_mode = 0;
        ref_first = 0;
        ref_since = 0;
        ref_low = 0;
        ref_flip = 0;
        ref_valid = 0;
        ref_done = 0;
        ref_clean = 0;
    endtask

    task automatic ref_core(input integer sync_ovr);
        integer length, hold_off, since;
        length = state_length(state_log2);
        hold_off = blank_length(blank);
        case (ref_mode)
            0: begin
                ref_mode = 1;
                ref_first = 1;
                ref_flip = 1;
                ref_since = 0;
                ref_low = 0;
                ref_valid = 0;
                ref_done = 0;
            end
            2: begin
                ref_valid = 0;
                ref_done = 0;
                ref_low = sync_ovr ? 0 : ref_low + 1;
                if (ref_low >= hold_off) begin
                    ref_mode = 1;
                    ref_flip = 1;
                    ref_since = 0;
                    ref_low = 0;
                end
            end
            default: begin
                since = ref_since + 1;
                if (sync_ovr && !(ref_first && since < hold_off)) begin
                    ref_mode = 2;
                    ref_first = 0;
                    ref_flip = 0;
                    ref_valid = 0;
                    ref_done = 0;
                    ref_low = 0;
                    ref_clean = 0;
                end else if (since == length) begin
                    // DONE only for a window that closed valid with OVR unseen up to this edge
                    ref_first = 0;
                    ref_flip = 1 - ref_flip;
                    ref_done = (ref_clean && !sync_ovr) ? 1 : 0;
                    ref_valid = 0;
                    ref_since = 0;
                    ref_low = 0;
                    ref_clean = 0;
                end else begin
                    // the window closes two periods before the edge: the last valid period
                    // is length - 3, and OVR sampled in it is seen two periods later
                    ref_since = since;
                    ref_low = sync_ovr ? 0 : ref_low + 1;
                    ref_valid = (ref_low >= hold_off && since <= length - 3) ? 1 : 0;
                    if (since == length - 3)
                        ref_clean = ref_valid;
                    else if (sync_ovr)
                        ref_clean = 0;
                    ref_done = 0;
                end
            end
        endcase
    endtask

    always @(negedge rst_n) ref_clear();

    always @(posedge clk) begin
        if (rst_n !== 1'b1) begin
            ref_clear();
        end else begin
            if (ref_reset2) ref_core(ref_ovr2);
            if (ref_reset2) begin
                ref_ovr2 = ref_ovr1;
                ref_ovr1 = (ovr === 1'b1) ? 1 : 0;
            end
            ref_reset2 = ref_reset1;
            ref_reset1 = 1;
        end
    end

    // Comparison at mid-period, and unknown outputs once reset has been asserted
    integer failures = 0, checks = 0;
    integer reset_seen = 0;
    integer unknown_flip = 0, unknown_valid = 0, unknown_done = 0;
    integer flip_edges = 0, done_pulses = 0, valid_periods = 0;
    integer last_flip = 0;
    string  scenario = "start";

    task automatic check_unknowns;
        if (!reset_seen) return;
        if ($isunknown(flip)) unknown_flip = unknown_flip + 1;
        if ($isunknown(valid)) unknown_valid = unknown_valid + 1;
        if ($isunknown(done)) unknown_done = unknown_done + 1;
    endtask

    // Reset is asserted asynchronously, so the outputs must be low 1 ns after rst_n falls
    task automatic check_reset;
        check_unknowns();
        checks = checks + 1;
        if (flip !== 1'b0 || valid !== 1'b0 || done !== 1'b0) begin
            failures = failures + 1;
            $display("FAIL %0t %s: flip %b valid %b done %b just after reset", $time, scenario, flip, valid, done);
        end
    endtask

    always @(negedge clk) begin
        check_unknowns();
        if (reset_seen) begin
            checks = checks + 1;
            if (flip !== ref_flip[0] || valid !== ref_valid[0] || done !== ref_done[0]) begin
                failures = failures + 1;
                if (failures <= 20)
                    $display("FAIL %0t %s: flip %b valid %b done %b, expected %0d %0d %0d",
                             $time, scenario, flip, valid, done, ref_flip, ref_valid, ref_done);
            end
            if (ref_flip != last_flip) flip_edges = flip_edges + 1;
            last_flip = ref_flip;
            done_pulses = done_pulses + ref_done;
            valid_periods = valid_periods + ref_valid;
        end
    end

    // Stimulus helpers: inputs change 3 us after a rising edge, clear of the sampling edge
    task automatic periods(input integer count);
        repeat (count) @(posedge clk);
        #3000;
    endtask

    task automatic reset_for(input integer count);
        rst_n = 1'b0;
        reset_seen = 1;
        #1;
        check_reset();
        periods(count);
    endtask

    task automatic release_reset;
        rst_n = 1'b1;
    endtask

    task automatic report_scenario;
        $display("scenario %-26s edges %0d, done %0d, valid periods %0d, failures so far %0d",
                 scenario, flip_edges, done_pulses, valid_periods, failures);
        flip_edges = 0;
        done_pulses = 0;
        valid_periods = 0;
    endtask

    task automatic restart(input string name, input logic [3:0] code, input logic [3:0] hold_off);
        report_scenario();
        scenario = name;
        reset_for(3);
        state_log2 = code;
        blank = hold_off;
        ovr = 1'b0;
        periods(1);
        release_reset();
    endtask

    task automatic ovr_pulse(input integer delay, input integer width);
        periods(delay);
        ovr = 1'b1;
        periods(width);
        ovr = 1'b0;
    endtask

    integer seed = 20261223;
    integer step, gap, width, mark;

    initial begin
        // Power up unknown, then reset with every input unknown
        scenario = "reset with unknown inputs";
        state_log2 = 4'bx;
        blank = 4'bx;
        ovr = 1'bx;
        #1000;
        rst_n = 1'b0;
        reset_seen = 1;
        #1;
        check_reset();
        periods(5);
        ovr = 1'bz;
        periods(2);
        state_log2 = 4'd4;
        blank = 4'd10;
        ovr = 1'b0;
        periods(1);
        release_reset();
        periods(100);

        // State lengths
        restart("N = 5", 4'd5, 4'd10);
        periods(200);
        restart("N = 8", 4'd8, 4'd10);
        periods(1100);
        restart("N = 12", 4'd12, 4'd10);
        periods(8300);

        // Shortest state with the longest blanks
        restart("N = 4, blank 13", 4'd4, 4'd13);
        periods(100);
        restart("N = 4, blank 15", 4'd4, 4'd15);
        periods(100);
        restart("blank 0", 4'd4, 4'd0);
        periods(100);

        // Codes outside the range
        restart("code 0", 4'd0, 4'd10);
        periods(100);
        restart("code 3", 4'd3, 4'd10);
        periods(100);
        restart("code 13", 4'd13, 4'd10);
        periods(8300);
        restart("code 15", 4'd15, 4'd3);
        periods(4200);

        // Over-range in the set state, inside the valid window
        restart("ovr in set, valid", 4'd5, 4'd10);
        ovr_pulse(20, 3);
        periods(120);

        // Over-range in the reset state, inside the valid window
        restart("ovr in reset, valid", 4'd5, 4'd10);
        ovr_pulse(34 + 15, 4);
        periods(120);

        // Over-range rising as a set state's window closes: in its last valid period, and
        // one period before the edge, after VALID has fallen; neither window earns DONE
        restart("ovr as a window closes", 4'd5, 4'd10);
        ovr_pulse(31, 1);
        periods(100);
        restart("ovr just before an edge", 4'd5, 4'd10);
        ovr_pulse(33, 1);
        periods(100);

        // Over-range inside the blank of a reset state, and one period before its end
        restart("ovr in reset, blank", 4'd6, 4'd10);
        ovr_pulse(66 + 3, 2);
        periods(100);
        ovr_pulse(64 + 30, 1);
        periods(200);

        // Over-range at N = 8 with a long field, then one at the very end of a state
        restart("ovr at N = 8", 4'd8, 4'd10);
        ovr_pulse(150, 40);
        periods(400);
        ovr_pulse(100, 1);
        periods(600);

        // Over-range during the first blank, short and outlasting it
        restart("ovr in first blank, short", 4'd4, 4'd10);
        ovr = 1'b1;
        periods(4);
        ovr = 1'b0;
        periods(100);
        restart("ovr in first blank, long", 4'd4, 4'd10);
        ovr = 1'b1;
        periods(25);
        ovr = 1'b0;
        periods(100);
        restart("ovr from reset", 4'd5, 4'd8);
        ovr = 1'b1;
        release_reset();
        periods(9);
        ovr = 1'b0;
        periods(120);

        // Reset in the middle of a state, inputs unknown during it
        restart("reset mid-state", 4'd5, 4'd10);
        periods(50);
        rst_n = 1'b0;
        #1;
        check_reset();
        periods(1);
        ovr = 1'bx;
        state_log2 = 4'bx;
        periods(2);
        ovr = 1'b0;
        state_log2 = 4'd5;
        periods(1);
        release_reset();
        periods(150);

        // A reset pulse shorter than a period, between edges
        scenario = "short reset";
        periods(17);
        #1000;
        rst_n = 1'b0;
        #1;
        check_reset();
        #1000;
        rst_n = 1'b1;
        periods(100);

        // Random over-range pulses from a fixed seed
        for (step = 0; step < 6; step = step + 1) begin
            restart($sformatf("random, blank %0d", 3 + 2 * step), 4'd4 + step[3:0] % 3, 4'd3 + 2 * step[3:0]);
            mark = 0;
            while (mark < 1500) begin
                gap = 1 + {$random(seed)} % 70;
                width = 1 + {$random(seed)} % 25;
                periods(gap);
                #({$random(seed)} % 5000);
                ovr = 1'b1;
                periods(width);
                #({$random(seed)} % 5000);
                ovr = 1'b0;
                mark = mark + gap + width;
            end
            periods(80);
        end

        report_scenario();
        $display("unknown outputs after reset: flip %0d, valid %0d, done %0d periods",
                 unknown_flip, unknown_valid, unknown_done);
        $display("RESULT checks %0d", checks);
        $display("RESULT failures %0d", failures);
        $display("RESULT reset_unknowns %0d",
                 (unknown_flip > 0) + (unknown_valid > 0) + (unknown_done > 0));
        $finish;
    end

endmodule
