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

    // Word layout, first bit shifted in ends at the top
    // [5] force_en  [4] fdo  [3] fk1  [2] fk2  [1] freeze  [0] tp_en

    logic [WIDTH-1:0] shift_word;
    logic [WIDTH-1:0] update_word;
    logic [WIDTH-1:0] sync_first;
    logic [WIDTH-1:0] sync_second;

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

    assign {force_en, fdo, fk1, fk2, freeze, tp_en} = sync_second;

    // Read-back: the shift register holds the loaded word until the next shift
    assign tdo = shift_word[WIDTH-1];

endmodule
