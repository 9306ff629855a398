`timescale 1ns / 1ps

module fsm_reset;

    localparam real PERIOD = 500.0;

    logic       clk = 1'b0;
    logic       en;
    logic       bias_ok;
    logic       cmp;
    logic       cal;
    logic       start;
    logic       cmp_clk;
    logic [4:0] trim;
    logic       ready;

    integer seed;
    int     unknown_outputs = 0;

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

    // writes every register of the model with a random value
    task automatic scramble();
        dut.sync_first = $random(seed);
        dut.sync_second = $random(seed);
        dut.state = $random(seed);
        dut.count = $random(seed);
        dut.trial = $random(seed);
        dut.cal = $random(seed);
        dut.start = $random(seed);
        dut.cmp_clk = $random(seed);
        dut.trim = $random(seed);
        dut.ready = $random(seed);
    endtask

    function automatic int unknown_bits();
        logic [8:0] outputs;
        int         count = 0;

        outputs = {cal, start, cmp_clk, trim, ready};
        for (int i = 0; i < 9; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                count++;
        return count;
    endfunction

    // one start from a given register state: run, reset, then recalibrate
    task automatic trial(input bit random_start, input bit reset_by_bias, input string label);
        int after_assert;
        int during_reset;
        int after_release;

        // the power-up case asserts reset before any clock edge, with every register still x
        if (random_start) begin
            en = 1'b1;
            bias_ok = 1'b1;
            cmp = $random(seed);
            scramble();
            repeat (6) begin
                @(posedge clk);
                #30;
                cmp = $random(seed);
            end
            #(70 + ($unsigned($random(seed)) % 300));
        end

        if (reset_by_bias)
            bias_ok = 1'b0;
        else
            en = 1'b0;
        #5;
        after_assert = unknown_bits();

        repeat (3) @(posedge clk);
        #1;
        during_reset = unknown_bits();

        #100;
        en = 1'b1;
        bias_ok = 1'b1;
        after_release = 0;
        repeat (220) begin
            @(posedge clk);
            #30;
            cmp = $random(seed);
            after_release += unknown_bits();
        end

        $display("%s: %0d unknown after assert, %0d during reset, %0d bit-cycles after release",
                 label, after_assert, during_reset, after_release);
        unknown_outputs += after_assert + during_reset + after_release;
    endtask

    initial begin
        seed = 0;
        en = 1'bx;
        bias_ok = 1'bx;
        cmp = 1'bx;
        trial(0, 0, "power-up x state");

        for (int i = 0; i < 6; i++) begin
            case (i)
                0: seed = 1;
                1: seed = 7;
                2: seed = 42;
                3: seed = 1234;
                4: seed = 31337;
                default: seed = 65521;
            endcase
            trial(1, i % 2, $sformatf("seed %0d", seed));
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
