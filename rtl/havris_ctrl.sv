// ----------------------------------------------------------------------------
// havris_ctrl.sv   Serial test-mode controller of the Havris stage
// ----------------------------------------------------------------------------

module havris_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic tck,
    input  logic tdi,
    input  logic tcs,
    output logic tdo,
    output logic force_en,
    output logic fdo,
    output logic fk1,
    output logic fk2,
    output logic freeze,
    output logic tp_en
);

    localparam int WIDTH = 6;

    // clk cycles that the freeze waits after the test gates close
    localparam int SETTLE = 12;

    // Word layout, first bit shifted in ends at the top
    // [5] force_en  [4] fdo  [3] fk1  [2] fk2  [1] freeze  [0] tp_en

    logic [WIDTH-1:0] shift_word;
    logic [WIDTH-1:0] update_word;
    logic [WIDTH-1:0] sync_first;
    logic [WIDTH-1:0] sync_second;

    logic [3:0] code_asked;
    logic       freeze_asked;
    logic       gates_asked;
    logic [3:0] code;
    logic       thawed;
    logic       closing;
    logic       freeze_next;
    logic [$clog2(SETTLE+1)-1:0] settle_count;

    // Shift register on tck
    always_ff @(posedge tck or negedge rst_n) begin
        if (!rst_n)
            shift_word <= '0;
        else if (!tcs)
            shift_word <= {shift_word[WIDTH-2:0], tdi};
    end

    // Update register on tcs rising
    always_ff @(posedge tcs or negedge rst_n) begin
        if (!rst_n)
            update_word <= '0;
        else
            update_word <= shift_word;
    end

    // Re-time into clk
    // The word is static for many clk cycles after an update, so a plain
    // two-stage synchroniser on each bit is enough.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first  <= '0;
            sync_second <= '0;
        end else begin
            sync_first  <= update_word;
            sync_second <= sync_first;
        end
    end

    assign {code_asked, freeze_asked, gates_asked} = sync_second;

    // Test gates and freeze guard
    // Gates that close onto the 10 pF tester pins pull the outputs far from
    // their common mode, and a CMFB refresh in that state sets a wrong level
    // that a frozen hold then keeps. The gates therefore close only while
    // the stage converts, and the freeze waits SETTLE clk cycles after them.
    assign closing     = gates_asked && !tp_en;
    assign freeze_next = freeze_asked && code == code_asked && settle_count == 0
                         && !closing;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tp_en        <= 1'b0;
            settle_count <= '0;
            freeze       <= 1'b0;
            thawed       <= 1'b1;
        end else begin
            if (closing && !freeze)
                settle_count <= SETTLE;
            else if (settle_count != 0)
                settle_count <= settle_count - 1'b1;
            tp_en  <= gates_asked && (tp_en || !freeze);
            freeze <= freeze_next;
            thawed <= !freeze && !freeze_next;
        end
    end

    // Forced code, changed on clk falling
    // A new code drops the freeze first, and is applied half a clk cycle
    // after the frozen hold has ended, in the sample cycle that follows.
    // The freeze returns at the next rising edge, so the next hold is
    // sampled afresh with the new code from its start. A code changed
    // inside a frozen hold would settle short and drive the summing nodes
    // above vdd.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= '0;
        else if (thawed)
            code <= code_asked;
    end

    assign {force_en, fdo, fk1, fk2} = code;

    // Read-back: the shift register holds the loaded word until the next shift
    assign tdo = shift_word[WIDTH-1];

endmodule
