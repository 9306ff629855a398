`timescale 1ns / 1ps

module tb_cal_fsm;

    localparam real PERIOD = 500.0;
    localparam int SAR_END = 25;
    localparam int RELEASE_CYCLES = 128;
    localparam int HOLD_CYCLES = 32;

    logic       clk = 1'b0;
    logic       en;
    logic       bias_ok;
    logic       cmp = 1'b0;
    logic       cal;
    logic       start;
    logic       cmp_clk;
    logic [4:0] trim;
    logic       ready;

    int passed = 0;
    int failed = 0;

    int hidden_code = 0;
    int flip_cycle = 0;

    bit watch_trim = 0;
    bit watch_done = 0;
    int trim_events = 0;
    int done_events = 0;

    cal_fsm dut (
        .clk     (clk),
        .en      (en),
        .bias_ok (bias_ok),
        .cmp     (cmp),
        .cal     (cal),
        .start   (start),
        .cmp_clk (cmp_clk),
        .trim    (trim),
        .ready   (ready)
    );

    always #(PERIOD / 2) clk = !clk;

    // comparator latch resolves 20 ns after the strobe and holds until the next one
    always @(posedge cmp_clk) begin
        #20;
        cmp = (trim > hidden_code);
    end

    always @(trim)
        if (watch_trim)
            trim_events = trim_events + 1;

    always @(cal or start or cmp_clk or trim or ready or dut.state or dut.count or dut.trial)
        if (watch_done)
            done_events = done_events + 1;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed = passed + 1;
        end else begin
            failed = failed + 1;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    task automatic check_reset_values(input string what);
        check(cal === 1'b1 && start === 1'b0 && cmp_clk === 1'b0 && trim === 5'b10000
              && ready === 1'b0, {what, ": outputs at reset values"});
    endtask

    // follows one calibration from the first clock edge after en and bias_ok are high, and flips cmp
    // flip release cycles after cal falls, which must not end the release
    task automatic observe(input int code, input int flip, input string label, input int done_cycles);
        int   edge_number;
        int   cal_fall;
        int   start_rise;
        int   start_fall;
        int   ready_rise;
        int   release_end;
        int   sar_strobes[8];
        int   sar_strobe_count;
        int   release_strobe_count;
        int   wide_strobes;
        logic before_cal;
        logic before_start;
        logic before_ready;
        logic before_strobe;
        logic [4:0] code_at_release;

        cal_fall = -1;
        start_rise = -1;
        start_fall = -1;
        ready_rise = -1;
        release_strobe_count = 0;
        wide_strobes = 0;
        sar_strobe_count = 0;
        code_at_release = 'x;
        edge_number = 0;

        while (edge_number < 400 && ready !== 1'b1) begin
            @(posedge clk);
            before_cal = cal;
            before_start = start;
            before_ready = ready;
            before_strobe = cmp_clk;
            #1;
            edge_number = edge_number + 1;

            if (before_cal && !cal) begin
                cal_fall = edge_number;
                code_at_release = trim;
                trim_events = 0;
                watch_trim = 1;
            end
            if (!before_start && start)
                start_rise = edge_number;
            if (before_start && !start)
                start_fall = edge_number;
            if (!before_ready && ready)
                ready_rise = edge_number;
            if (before_strobe && cmp_clk)
                wide_strobes = wide_strobes + 1;

            if (!before_strobe && cmp_clk) begin
                if (before_cal) begin
                    if (sar_strobe_count < 8)
                        sar_strobes[sar_strobe_count] = edge_number;
                    sar_strobe_count = sar_strobe_count + 1;
                end else begin
                    release_strobe_count = release_strobe_count + 1;
                end
            end

            // the flip lands 30 ns after the edge, as a latch output would
            if (cal_fall > 0 && flip > 0 && edge_number == cal_fall + flip) begin
                #29;
                cmp = !cmp;
            end
        end

        release_end = SAR_END + RELEASE_CYCLES;

        check(cal_fall == SAR_END, $sformatf("%s: sync, settle and SAR end at edge %0d (saw %0d)",
              label, SAR_END, cal_fall));
        check(sar_strobe_count == 5 && sar_strobes[0] == 12 && sar_strobes[1] == 15
              && sar_strobes[2] == 18 && sar_strobes[3] == 21 && sar_strobes[4] == 24,
              $sformatf("%s: SAR strobes at edges 12, 15, 18, 21, 24 (saw %0d strobes from edge %0d)",
              label, sar_strobe_count, sar_strobes[0]));
        check(wide_strobes == 0, $sformatf("%s: every strobe lasts one cycle", label));
        check(code_at_release == code[4:0],
              $sformatf("%s: final code %0d (hidden %0d)", label, code_at_release, code));
        check(start_rise == cal_fall, $sformatf("%s: start rises as cal falls", label));
        check(release_strobe_count == 0,
              $sformatf("%s: no strobe after cal falls (%0d strobes)", label, release_strobe_count));
        check(start_fall == release_end + HOLD_CYCLES,
              $sformatf("%s: start ends %0d cycles after the release count (saw %0d)",
              label, HOLD_CYCLES, start_fall - release_end));
        check(ready_rise == start_fall && cmp_clk === 1'b0 && cal === 1'b0,
              $sformatf("%s: ready with start low, cal low and the strobe stopped", label));

        watch_done = 1;
        done_events = 0;
        repeat (done_cycles) @(posedge clk);
        #1;
        watch_done = 0;
        watch_trim = 0;
        check(done_events == 0, $sformatf("%s: no register or output moves in done (%0d events)",
              label, done_events));
        check(trim_events == 0 && trim == code[4:0],
              $sformatf("%s: trim holds from release through done (%0d changes)", label, trim_events));
    endtask

    task automatic calibrate(input int code, input int flip, input string label);
        en = 1'b0;
        bias_ok = 1'b0;
        @(negedge clk);
        #37;
        check_reset_values({label, " before enable"});
        hidden_code = code;
        en = 1'b1;
        #60;
        bias_ok = 1'b1;
        observe(code, flip, label, 300);
    endtask

    // a 200 ns low pulse on one input, placed offset ns after a rising clock edge
    task automatic pulse_low(input bit on_bias, input int offset, input int code, input string label);
        @(posedge clk);
        #(offset);
        if (on_bias)
            bias_ok = 1'b0;
        else
            en = 1'b0;
        #100;
        check_reset_values({label, " during the pulse"});
        hidden_code = code;
        #100;
        if (on_bias)
            bias_ok = 1'b1;
        else
            en = 1'b1;
        observe(code, 12, {label, " restart"}, 100);
    endtask

    function automatic int hidden_for(input int index);
        case (index)
            0: return 0;
            1: return 31;
            2: return 16;
            3: return 15;
            4: return 1;
            5: return 30;
            6: return 5;
            7: return 21;
            8: return 10;
            default: return 26;
        endcase
    endfunction

    initial begin
        en = 1'b0;
        bias_ok = 1'b0;
        #1;
        check_reset_values("power-up with en low");

        for (int i = 0; i < 10; i++)
            calibrate(hidden_for(i), 7 + 3 * i, $sformatf("code %0d", hidden_for(i)));

        calibrate(19, 1, "flip in the first release cycle");
        calibrate(12, 127, "flip in the last release cycle");
        calibrate(9, 0, "no flip");

        pulse_low(0, 120, 22, "en pulse in done");
        pulse_low(0, 420, 3, "en pulse across a clock edge");

        // en pulse during the SAR
        calibrate(8, 10, "before the SAR pulse");
        en = 1'b0;
        #10;
        en = 1'b1;
        repeat (15) @(posedge clk);
        pulse_low(0, 250, 27, "en pulse in the SAR");

        // bias_ok pulse during the release
        en = 1'b0;
        #10;
        en = 1'b1;
        repeat (30) @(posedge clk);
        check(start === 1'b1 && cal === 1'b0, "release under way before the bias_ok pulse");
        pulse_low(1, 300, 14, "bias_ok pulse in the release");

        // bias_ok low alone holds reset with the clock running
        bias_ok = 1'b0;
        repeat (50) @(posedge clk);
        #1;
        check_reset_values("bias_ok held low for 50 cycles");
        bias_ok = 1'b1;
        hidden_code = 6;
        observe(6, 9, "after bias_ok returns", 50);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "calibration bench failed");
        $finish;
    end

endmodule
