// ----------------------------------------------------------------------------
// havris_ctrl_reset_tb.sv   Reset from unknown power-up state of the controller
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module havris_ctrl_reset_tb;

    localparam int  COPIES   = 4;
    localparam int  SEED     = 2719;
    localparam real HALF_CLK = 25.0;

    // Power-up patterns, one a copy:
    //   0  every input unknown (X), held so through the start of reset
    //   1  every input floating (Z), held so through the start of reset
    //   2  random levels with clk and tck running, tcs low, rst_n glitching
    //   3  random mix of 0, 1, X and Z on every input
    logic [COPIES-1:0] clk, rst_n, tck, tdi, tcs;
    wire  [COPIES-1:0] tdo, force_en, fdo, fk1, fk2, freeze, tp_en;

    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
        havris_ctrl dut (
            .clk      (clk[copy]),
            .rst_n    (rst_n[copy]),
            .tck      (tck[copy]),
            .tdi      (tdi[copy]),
            .tcs      (tcs[copy]),
            .tdo      (tdo[copy]),
            .force_en (force_en[copy]),
            .fdo      (fdo[copy]),
            .fk1      (fk1[copy]),
            .fk2      (fk2[copy]),
            .freeze   (freeze[copy]),
            .tp_en    (tp_en[copy])
        );
    end

    int seed     = SEED;
    int checks   = 0;
    int unknown  = 0;
    int nonzero  = 0;
    logic running = 1'b0;

    function automatic logic level(input int kind);
        case (kind)
            0: level = 1'b0;
            1: level = 1'b1;
            2: level = 1'bx;
            default: level = 1'bz;
        endcase
    endfunction

    function automatic int pick(input int low, input int high);
        pick = low + (($random(seed) & 32'h7fff_ffff) % (high - low + 1));
    endfunction

    // Every output bit of every copy; reset leaves them all low
    task automatic inspect(input string point, input logic counted);
        logic [6:0] seen;
        int copy, k, found;
        for (copy = 0; copy < COPIES; copy++) begin
            seen = {tdo[copy], force_en[copy], fdo[copy], fk1[copy], fk2[copy],
                    freeze[copy], tp_en[copy]};
            found = 0;
            for (k = 0; k < 7; k++)
                if (seen[k] !== 1'b0 && seen[k] !== 1'b1)
                    found++;
            if (counted) begin
                checks  += 7;
                unknown += found;
                if (seen !== 7'b0)
                    nonzero++;
            end
            if (seen !== 7'b0)
                $display("%s, copy %0d: {tdo force_en fdo fk1 fk2 freeze tp_en} = %b",
                         point, copy, seen);
        end
    endtask

    // Half-way between two clk edges, where reset may change
    task automatic between_clk_edges;
        real phase;
        phase = $realtime - HALF_CLK * $floor($realtime / HALF_CLK);
        if (phase <= HALF_CLK / 2.0)
            #(HALF_CLK / 2.0 - phase);
        else
            #(1.5 * HALF_CLK - phase);
    endtask

    always #(HALF_CLK) if (running) clk = ~clk;

    initial begin : power_up
        int step;

        clk   = {COPIES{1'bx}};
        rst_n = {COPIES{1'bx}};
        tck   = {COPIES{1'bx}};
        tdi   = {COPIES{1'bx}};
        tcs   = {COPIES{1'bx}};
        clk[1] = 1'bz; rst_n[1] = 1'bz; tck[1] = 1'bz; tdi[1] = 1'bz; tcs[1] = 1'bz;

        for (step = 0; step < 200; step++) begin
            #(1.0 + pick(0, 2000) / 1000.0);
            clk[2]   = pick(0, 1);
            tck[2]   = pick(0, 1);
            tdi[2]   = pick(0, 1);
            tcs[2]   = pick(0, 9) == 0;
            rst_n[2] = pick(0, 19) != 0;
            clk[3]   = level(pick(0, 3));
            rst_n[3] = level(pick(0, 3));
            tck[3]   = level(pick(0, 3));
            tdi[3]   = level(pick(0, 3));
            tcs[3]   = level(pick(0, 3));
        end
        inspect("at power-up", 1'b0);

        // Reset while copies 0 and 1 still see unknown inputs
        rst_n = {COPIES{1'b0}};
        #(60.0);
        inspect("in reset with unknown inputs", 1'b1);

        // The tester drives every input: clock running, port idle
        tck = {COPIES{1'b0}};
        tdi = {COPIES{1'b0}};
        tcs = {COPIES{1'b1}};
        clk = {COPIES{1'b0}};
        running = 1'b1;
        #(8.0 * HALF_CLK);
        between_clk_edges();
        inspect("in reset with the clock running", 1'b1);

        rst_n = {COPIES{1'b1}};
        #(4.0 * HALF_CLK);
        inspect("2 clk cycles after reset", 1'b1);
        #(40.0 * HALF_CLK);
        inspect("22 clk cycles after reset", 1'b1);

`ifdef GATES
        $display("netlist = gates");
`else
        $display("netlist = rtl");
`endif
        $display("nonzero_outputs = %0d", nonzero);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
