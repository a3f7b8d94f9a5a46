// ----------------------------------------------------------------------------
// havris_ctrl_tb.sv   Self-checking testbench of the test-mode controller
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module havris_ctrl_tb;

    localparam int  WORDS    = 400;
    localparam int  SEED     = 6151;
    localparam int  SETTLE   = 12;
    localparam real HALF_CLK = 25.0;
    localparam real HALF_TCK = 25.0;
    localparam int  BRANCHES = 8;
    localparam int  REPORTED = 20;

    // A tcs rise closer than WINDOW to a clk rising edge may be taken at
    // that edge or at the next one, so the model follows both outcomes.
    localparam real WINDOW = 1.0;

    // Outputs are sampled this long after each clk edge
    localparam real SAMPLE = 2.0;

    // Reset edges keep this far from every clk edge (recovery and removal)
    localparam real RESET_MARGIN = 3.0;

    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic tck   = 1'b0;
    logic tdi   = 1'b0;
    logic tcs   = 1'b1;

    wire tdo, force_en, fdo, fk1, fk2, freeze, tp_en;

    havris_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .tck      (tck),
        .tdi      (tdi),
        .tcs      (tcs),
        .tdo      (tdo),
        .force_en (force_en),
        .fdo      (fdo),
        .fk1      (fk1),
        .fk2      (fk2),
        .freeze   (freeze),
        .tp_en    (tp_en)
    );

    always #(HALF_CLK) clk = ~clk;

    // == Bookkeeping =========================================================

    int checks   = 0;
    int failures = 0;
    int seed     = SEED;

    // coverage
    int gate_closes    = 0;
    int freeze_rises   = 0;
    int code_changes   = 0;
    int split_edges    = 0;
    int late_ends      = 0;
    int early_starts   = 0;
    int extra_pulses   = 0;
    int odd_lengths    = 0;
    int back_to_back   = 0;
    int word_resets    = 0;
    int quick_pairs    = 0;
    int aligned_ends   = 0;

    task automatic fail(input string text);
        failures++;
        if (failures <= REPORTED)
            $display("FAIL at %0.3f ns: %s", $realtime, text);
        else if (failures == REPORTED + 1)
            $display("FAIL ... further failures are counted only");
    endtask

    task automatic expect_bit(input logic seen, input logic wanted, input string what);
        checks++;
        if (seen !== wanted)
            fail($sformatf("%s is %b, %b expected", what, seen, wanted));
    endtask

    function automatic int pick(input int low, input int high);
        pick = low + (($random(seed) & 32'h7fff_ffff) % (high - low + 1));
    endfunction

    // picosecond steps between low and high, in ns
    function automatic real span(input real low, input real high);
        span = low + pick(0, $rtoi((high - low) * 1000.0)) / 1000.0;
    endfunction

    function automatic real clk_distance(input real moment);
        real phase;
        phase = moment - HALF_CLK * $floor(moment / HALF_CLK);
        clk_distance = (phase < HALF_CLK - phase) ? phase : HALF_CLK - phase;
    endfunction

    task automatic clear_of_clk(input real margin);
        while (clk_distance($realtime) < margin)
            #0.25;
    endtask

    // == Reference model: serial port ======================================
    // Driven by the stimulus itself: every tck rise it issues with tcs low
    // shifts the model, every tcs rise records the loaded word with its time.

    logic [5:0] loaded;
    real        tck_fell = 0.0;

    real        update_time [0:7];
    logic [5:0] update_word [0:7];
    int         updates = 0;

    task automatic record_update(input logic [5:0] word);
        update_time[updates % 8] = $realtime;
        update_word[updates % 8] = word;
        updates++;
    endtask

    function automatic logic [5:0] word_at(input real moment);
        int  k;
        logic found;
        word_at = 6'b0;
        found   = 1'b0;
        for (k = updates - 1; k >= 0 && k >= updates - 8; k--)
            if (!found && update_time[k % 8] <= moment) begin
                word_at = update_word[k % 8];
                found   = 1'b1;
            end
    endfunction

    // == Reference model: clk domain =======================================
    // The word reaches the sequencer two clk rising edges after it was
    // taken. Each rising edge then applies the rules:
    //   gates follow their bit, but close only while not frozen;
    //   freeze follows its bit once the applied code equals the asked one,
    //   no gate closure is pending, and the gates closed SETTLE edges ago;
    //   the code may follow the asked one at the next falling edge only if
    //   freeze was low before and after this rising edge.
    // Where the capture edge is uncertain every outcome is kept as a branch,
    // and branches that disagree with the controller are dropped.

    logic [5:0] m_first  [0:BRANCHES-1];
    logic [5:0] m_second [0:BRANCHES-1];
    logic       m_gates  [0:BRANCHES-1];
    logic       m_freeze [0:BRANCHES-1];
    logic       m_thawed [0:BRANCHES-1];
    logic [3:0] m_code   [0:BRANCHES-1];
    int         m_age    [0:BRANCHES-1];
    int         branches;

    task automatic model_reset;
        branches    = 1;
        m_first[0]  = 6'b0;
        m_second[0] = 6'b0;
        m_gates[0]  = 1'b0;
        m_freeze[0] = 1'b0;
        m_thawed[0] = 1'b1;
        m_code[0]   = 4'b0;
        m_age[0]    = SETTLE;
    endtask

    task automatic copy_branch(input int from, input int to);
        m_first[to]  = m_first[from];
        m_second[to] = m_second[from];
        m_gates[to]  = m_gates[from];
        m_freeze[to] = m_freeze[from];
        m_thawed[to] = m_thawed[from];
        m_code[to]   = m_code[from];
        m_age[to]    = m_age[from];
    endtask

    function automatic logic same_branch(input int a, input int b);
        same_branch = m_first[a] == m_first[b] && m_second[a] == m_second[b]
                      && m_gates[a] == m_gates[b] && m_freeze[a] == m_freeze[b]
                      && m_thawed[a] == m_thawed[b] && m_code[a] == m_code[b]
                      && m_age[a] == m_age[b];
    endfunction

    task automatic rise_step(input int b, input logic [5:0] taken);
        logic [3:0] asked_code;
        logic       asked_freeze, asked_gates, pending, closes, frozen_before;
        {asked_code, asked_freeze, asked_gates} = m_second[b];
        frozen_before = m_freeze[b];
        pending = asked_gates && !m_gates[b];
        closes  = pending && !frozen_before;

        m_freeze[b] = asked_freeze && m_code[b] == asked_code && !pending
                      && m_age[b] >= SETTLE;
        m_gates[b]  = asked_gates && (m_gates[b] || !frozen_before);
        if (closes)
            m_age[b] = 0;
        else if (m_age[b] < SETTLE)
            m_age[b]++;
        m_thawed[b] = !frozen_before && !m_freeze[b];

        m_second[b] = m_first[b];
        m_first[b]  = taken;
    endtask

    task automatic fall_step(input int b);
        if (m_thawed[b])
            m_code[b] = m_second[b][5:2];
    endtask

    task automatic merge_branches;
        int a, b, kept;
        kept = 0;
        for (a = 0; a < branches; a++) begin
            logic duplicate;
            duplicate = 1'b0;
            for (b = 0; b < kept; b++)
                if (same_branch(a, b))
                    duplicate = 1'b1;
            if (!duplicate) begin
                copy_branch(a, kept);
                kept++;
            end
        end
        branches = kept;
    endtask

    // Keep the branches that match the outputs; a mismatch of all is one failure
    task automatic compare_outputs(input string edge_name);
        logic [5:0] seen;
        int b, kept;
        seen = {force_en, fdo, fk1, fk2, freeze, tp_en};
        kept = 0;
        for (b = 0; b < branches; b++)
            if (seen === {m_code[b], m_freeze[b], m_gates[b]}) begin
                copy_branch(b, kept);
                kept++;
            end
        checks++;
        if (kept == 0)
            fail($sformatf("after clk %s, {force_en fdo fk1 fk2 freeze tp_en} = %b where the model has %b in %0d branch(es)",
                           edge_name, seen, {m_code[0], m_freeze[0], m_gates[0]}, branches));
        else
            branches = kept;
    endtask

    initial model_reset();

    always @(negedge rst_n)
        model_reset();

    always @(posedge clk) begin : rising
        real edge_time;
        logic [5:0] early, late;
        int b, count;
        edge_time = $realtime;
        #(SAMPLE);
        if (!rst_n) begin
            model_reset();
        end else begin
            early = word_at(edge_time - WINDOW);
            late  = word_at(edge_time + WINDOW);
            count = branches;
            if (early != late) begin
                split_edges++;
                if (2 * count > BRANCHES) begin
                    fail("model branches overflow");
                    count = BRANCHES / 2;
                end
                for (b = 0; b < count; b++) begin
                    copy_branch(b, count + b);
                    rise_step(count + b, late);
                end
                branches = 2 * count;
            end
            for (b = 0; b < count; b++)
                rise_step(b, early);
            merge_branches();
        end
        compare_outputs("rise");
    end

    always @(negedge clk) begin : falling
        int b;
        #(SAMPLE);
        if (!rst_n)
            model_reset();
        else
            for (b = 0; b < branches; b++)
                fall_step(b);
        merge_branches();
        compare_outputs("fall");
    end

    // == Rule checks on the outputs alone ==================================

    logic gates_before  = 1'b0;
    logic freeze_before = 1'b0;
    int   closed_edges  = 0;

    always @(posedge clk) begin : gate_rules
        #(SAMPLE);
        if (tp_en === 1'b1 && gates_before !== 1'b1) begin
            gate_closes++;
            checks++;
            if (freeze_before !== 1'b0 || freeze !== 1'b0)
                fail("test gates closed while frozen");
            closed_edges = 0;
        end else if (tp_en === 1'b1) begin
            closed_edges++;
        end
        if (freeze === 1'b1 && freeze_before !== 1'b1) begin
            freeze_rises++;
            if (tp_en === 1'b1) begin
                checks++;
                if (closed_edges < SETTLE)
                    fail($sformatf("freeze rose %0d clk cycles after the test gates closed", closed_edges));
            end
        end
        gates_before  = tp_en;
        freeze_before = freeze;
    end

    // Falling clk edges are at multiples of 2 HALF_CLK
    always @(force_en or fdo or fk1 or fk2) begin : code_rules
        real phase;
        if (rst_n === 1'b1) begin
            code_changes++;
            phase = $realtime - 2.0 * HALF_CLK * $floor($realtime / (2.0 * HALF_CLK));
            checks++;
            if (freeze !== 1'b0)
                fail("forced code changed while frozen");
            checks++;
            if (phase > 1.0)
                fail($sformatf("forced code changed %0.3f ns after a clk falling edge", phase));
        end
    end

    // The stimulus itself keeps tck at or below 20 MHz
    real tck_rose = -100.0;

    always @(posedge tck) begin
        if ($realtime - tck_rose < 2.0 * HALF_TCK - 0.001 || $realtime - tck_fell < HALF_TCK - 0.001)
            fail("stimulus: tck runs above 20 MHz");
        tck_rose = $realtime;
    end

    always @(negedge tck)
        if ($realtime - tck_rose < HALF_TCK - 0.001)
            fail("stimulus: tck high for less than half a 20 MHz period");

    // == Stimulus ============================================================

    task automatic pulse_reset;
        clear_of_clk(RESET_MARGIN);
        rst_n = 1'b0;
        loaded = 6'b0;
        record_update(6'b0);
        #(span(5.0, 120.0));
        clear_of_clk(RESET_MARGIN);
        rst_n = 1'b1;
        #(span(3.0, 10.0));
        expect_bit(tdo, 1'b0, "tdo after reset");
    endtask

    // One tck period. The model shifts when the rise meets tcs low.
    task automatic tck_pulse(input logic value, input real low_time, input real high_time);
        real lead;
        lead = span(1.0, low_time / 2.0);
        #(lead);
        tdi = value;
        #(low_time - lead);
        tck = 1'b1;
        if (!tcs)
            loaded = {loaded[4:0], value};
        #(SAMPLE);
        expect_bit(tdo, loaded[5], "tdo after a tck rise");
        #(high_time - SAMPLE);
        tck = 1'b0;
        tck_fell = $realtime;
    endtask

    // Orders other than plain, and resets, only where variants are allowed
    task automatic send_word(input logic [8:0] bits, input int length, input logic variants);
        real low_time, high_time, lead;
        int  order, reset_after, bit_index;
        low_time    = span(HALF_TCK, 70.0);
        high_time   = span(HALF_TCK, 70.0);
        order       = variants ? pick(0, 9) : 0;
        reset_after = variants && pick(0, 99) < 4 ? pick(1, 5) : -1;

        expect_bit(tdo, loaded[5], "tdo before the word");

        // early start: tcs falls just ahead of the first tck rise
        if (order == 1 && length > 0) begin
            early_starts++;
            tdi = bits[length - 1];
            #(span(2.0, 10.0));
            if ($realtime < tck_fell + 2.0 * HALF_TCK)
                #(tck_fell + 2.0 * HALF_TCK - $realtime);
            tcs = 1'b0;
            #(span(1.5, 3.0));
            tck = 1'b1;
            loaded = {loaded[4:0], bits[length - 1]};
            #(SAMPLE);
            expect_bit(tdo, loaded[5], "tdo after a tck rise");
            #(high_time - SAMPLE);
            tck = 1'b0;
            tck_fell = $realtime;
            bit_index = length - 2;
        end else begin
            tcs = 1'b0;
            bit_index = length - 1;
        end

        for (; bit_index >= 0; bit_index--) begin
            if (length - 1 - bit_index == reset_after) begin
                word_resets++;
                #(span(1.0, 10.0));
                pulse_reset();
            end

            // late end: tcs rises just after the last tck rise, tck still high
            if (bit_index == 0 && order == 2) begin
                late_ends++;
                lead = span(1.0, low_time / 2.0);
                #(lead);
                tdi = bits[0];
                #(low_time - lead);
                tck = 1'b1;
                loaded = {loaded[4:0], bits[0]};
                #(span(1.0, 3.0));
                tcs = 1'b1;
                record_update(loaded);
                #(SAMPLE);
                expect_bit(tdo, loaded[5], "tdo after a late update");
                #(high_time - SAMPLE);
                tck = 1'b0;
                tck_fell = $realtime;
            end else begin
                tck_pulse(bits[bit_index], low_time, high_time);
            end
        end

        // aligned end: tcs rises on a clk rising edge or 50 ps either side
        if (tcs == 1'b0 && order == 4) begin
            real aligned;
            aligned_ends++;
            #(1.5);
            aligned = 2.0 * HALF_CLK * $ceil(($realtime - HALF_CLK) / (2.0 * HALF_CLK))
                      + HALF_CLK + 0.05 * pick(-1, 1);
            if (aligned < $realtime)
                aligned += 2.0 * HALF_CLK;
            #(aligned - $realtime);
            tcs = 1'b1;
            record_update(loaded);
        end

        if (tcs == 1'b0) begin
            #(span(1.5, 30.0));
            tcs = 1'b1;
            record_update(loaded);
        end
        #(SAMPLE);
        expect_bit(tdo, loaded[5], "tdo after an update");

        // tck keeps running while tcs is high: nothing may shift
        if (order == 3) begin
            int pulses;
            extra_pulses++;
            for (pulses = pick(1, 4); pulses > 0; pulses--)
                tck_pulse(pick(0, 1), span(HALF_TCK, 60.0), span(HALF_TCK, 60.0));
        end

        if (variants && pick(0, 99) < 2) begin
            word_resets++;
            #(span(5.0, 200.0));
            pulse_reset();
        end
    endtask

    // A one-bit word follows the freeze request by DELAY, so that in one of
    // the delays it reaches the sequencer in the clk cycle where the freeze
    // rises. The shifted word asks for code 0001 with the freeze still set.
    task automatic freeze_then_shift(input real delay);
        real asked;
        send_word({3'b0, 4'b0000, 2'b01}, 6, 1'b0);
        #(1000.0);
        send_word({3'b0, 4'b0000, 2'b11}, 6, 1'b0);
        asked = update_time[(updates - 1) % 8];
        #(asked + delay - 6.0 - $realtime);
        tcs = 1'b0;
        tdi = 1'b1;
        #(3.0);
        tck = 1'b1;
        loaded = {loaded[4:0], 1'b1};
        #(3.0);
        tcs = 1'b1;
        record_update(loaded);
        #(HALF_TCK - 3.0);
        tck = 1'b0;
        tck_fell = $realtime;
        expect_bit(tdo, loaded[5], "tdo after a one-bit word");
        quick_pairs++;
        #(1500.0);
    endtask

    // == Words ==============================================================
    // Half the words change only the forced code of the last one, as a
    // tester does between reads; the others are drawn afresh with the gate
    // and freeze bits set more often than not.

    initial begin : stimulus
        logic [5:0] word, last;
        logic [3:0] code;
        logic [2:0] extra;
        logic [8:0] bits;
        int n, length, gap;
        real delay;

        #3;
        rst_n = 1'b0;
        loaded = 6'b0;
        record_update(6'b0);
        #(90.0);
        rst_n = 1'b1;
        #(100.0);

        // gates and freeze asked in one word, then the gates asked while frozen
        send_word({3'b0, 4'b0000, 2'b11}, 6, 1'b0);
        #(1500.0);
        send_word({3'b0, 4'b0000, 2'b00}, 6, 1'b0);
        #(500.0);
        send_word({3'b0, 4'b0000, 2'b10}, 6, 1'b0);
        #(500.0);
        send_word({3'b0, 4'b0000, 2'b11}, 6, 1'b0);
        #(1500.0);

        for (delay = 30.0; delay <= 130.0; delay += 5.0)
            freeze_then_shift(delay);

        last = loaded;
        for (n = 0; n < WORDS; n++) begin
            code = pick(0, 15);
            if (pick(0, 1) == 1)
                word = {code, last[1:0]};
            else
                word = {code, 1'(pick(0, 9) < 6), 1'(pick(0, 9) < 7)};

            length = 6;
            bits   = {3'b0, word};
            if (pick(0, 99) < 8) begin
                odd_lengths++;
                length = pick(0, 9);
                extra  = pick(0, 7);
                bits   = {extra, word};
            end

            send_word(bits, length, 1'b1);
            if (pick(0, 99) < 10) begin
                quick_pairs++;
                #(span(3.0, 10.0));
                bits = pick(0, 1);
                send_word(bits, 1, 1'b0);
            end
            last = loaded;

            gap = pick(0, 99);
            if (gap < 10) begin
                back_to_back++;
                #(span(2.0, 10.0));
            end else if (gap < 85) begin
                #(span(100.0, 1500.0));
            end else begin
                #(span(1500.0, 4000.0));
            end
        end
        #(2000.0);

        // coverage, so that a quiet stimulus cannot pass
        expect_bit(gate_closes  >= 20, 1'b1, $sformatf("coverage: %0d gate closures", gate_closes));
        expect_bit(freeze_rises >= 20, 1'b1, $sformatf("coverage: %0d freeze rises", freeze_rises));
        expect_bit(code_changes >= 20, 1'b1, $sformatf("coverage: %0d code changes", code_changes));
        expect_bit(split_edges  >= 1,  1'b1, $sformatf("coverage: %0d uncertain capture edges", split_edges));
        expect_bit(late_ends    >= 10, 1'b1, $sformatf("coverage: %0d late updates", late_ends));
        expect_bit(early_starts >= 10, 1'b1, $sformatf("coverage: %0d early starts", early_starts));
        expect_bit(extra_pulses >= 10, 1'b1, $sformatf("coverage: %0d words with tck after tcs", extra_pulses));
        expect_bit(odd_lengths  >= 10, 1'b1, $sformatf("coverage: %0d short or long words", odd_lengths));
        expect_bit(back_to_back >= 10, 1'b1, $sformatf("coverage: %0d back-to-back words", back_to_back));
        expect_bit(word_resets  >= 5,  1'b1, $sformatf("coverage: %0d resets", word_resets));
        expect_bit(quick_pairs  >= 30, 1'b1, $sformatf("coverage: %0d quick word pairs", quick_pairs));
        expect_bit(aligned_ends >= 10, 1'b1, $sformatf("coverage: %0d updates on a clk edge", aligned_ends));

`ifdef GATES
        $display("netlist = gates");
`else
        $display("netlist = rtl");
`endif
        $display("words = %0d", WORDS);
        $display("gate_closes = %0d", gate_closes);
        $display("freeze_rises = %0d", freeze_rises);
        $display("code_changes = %0d", code_changes);
        $display("split_edges = %0d", split_edges);
        $display("late_ends = %0d", late_ends);
        $display("early_starts = %0d", early_starts);
        $display("extra_pulses = %0d", extra_pulses);
        $display("odd_lengths = %0d", odd_lengths);
        $display("back_to_back = %0d", back_to_back);
        $display("word_resets = %0d", word_resets);
        $display("quick_pairs = %0d", quick_pairs);
        $display("aligned_ends = %0d", aligned_ends);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
