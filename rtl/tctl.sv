// Test control of the Docub filter. The chopper of both amplifiers runs at half the
// clock rate, so chop toggles at the end of every PH2 and keeps one polarity for a whole
// clock period. The static TSEL pins pass through two synchronising registers and are
// decoded into run and the three test enables, which change only at the end of PH2.
// While rst_n is low, and until the synchroniser holds the pins, clear parks the filter
// with every capacitor at VCM, so it starts from rest.

module tctl (
    input  logic ph2,
    input  logic rst_n,
    input  logic tsel0,
    input  logic tsel1,
    output logic chop,
    output logic run,
    output logic test1,
    output logic test2,
    output logic observe,
    output logic clear
);

    logic [1:0] tsel_meta;
    logic [1:0] tsel_sync;
    logic [1:0] ready;

    // The host's PH1 starts 0.2 us after PH2 falls, so every register takes that edge.
    always_ff @(negedge ph2 or negedge rst_n) begin
        if (!rst_n) begin
            chop      <= 1'b0;
            tsel_meta <= 2'b00;
            tsel_sync <= 2'b00;
            ready     <= 2'b00;
        end else begin
            chop      <= ~chop;
            tsel_meta <= {tsel1, tsel0};
            tsel_sync <= tsel_meta;
            ready     <= {ready[0], 1'b1};
        end
    end

    // The decode waits until tsel_sync holds the pins, so a part reset with TSEL at 01
    // never runs the filter for the first two periods.
    assign run     = ready[1] && tsel_sync == 2'b00;
    assign test1   = ready[1] && tsel_sync == 2'b01;
    assign test2   = ready[1] && tsel_sync == 2'b10;
    assign observe = ready[1] && tsel_sync == 2'b11;
    assign clear   = !ready[1];

endmodule
