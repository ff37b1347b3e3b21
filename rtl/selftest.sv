// ==============================================================================
// selftest.sv  carrier-clocked pause counter and width timer
// ==============================================================================

module selftest (
    input  logic       carrier,
    input  logic       test_en,
    input  logic       fmi,
    input  logic       clear,
    output logic [7:0] pauses,
    output logic [7:0] width_last,
    output logic [7:0] width_shortest,
    output logic [7:0] width_longest
);

    // ---------------------------------------------------------------------------
    // Clock gate
    // ---------------------------------------------------------------------------

    // The enable is latched while the carrier is low, so the gated clock never
    // carries a shortened pulse. Outside test mode the counter sees no edges.
    logic enable_latched;
    logic clock;

    always_latch
        if (!carrier) enable_latched = test_en;

    assign clock = carrier & enable_latched;

    // ---------------------------------------------------------------------------
    // Reset
    // ---------------------------------------------------------------------------

    // Asserted at once when TEST_EN falls, released on the second gated edge.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clock or negedge test_en)
        if (!test_en) reset_sync <= 2'b00;
        else          reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // ---------------------------------------------------------------------------
    // Synchronisers
    // ---------------------------------------------------------------------------

    logic [1:0] fmi_sync;
    logic [1:0] clear_sync;
    logic       fmi_high;
    logic       fmi_was_high;
    logic       clearing;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            fmi_sync   <= 2'b11;
            clear_sync <= 2'b00;
        end else begin
            fmi_sync   <= {fmi_sync[0], fmi};
            clear_sync <= {clear_sync[0], clear};
        end

    assign fmi_high = fmi_sync[1];
    assign clearing = clear_sync[1];

    // ---------------------------------------------------------------------------
    // Pause count and widths
    // ---------------------------------------------------------------------------

    // Widths count the carrier cycles in which FMI was sampled low. Both counts
    // saturate at 255 rather than wrap. A width of zero marks a low whose start
    // was not seen, such as one under way when the clear is released; it is
    // neither timed nor recorded.
    logic [7:0] width;
    logic       pause_starts;
    logic       pause_ends;

    assign pause_starts = fmi_was_high & ~fmi_high;
    assign pause_ends   = ~fmi_was_high & fmi_high;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            fmi_was_high   <= 1'b1;
            width          <= 8'd0;
            pauses         <= 8'd0;
            width_last     <= 8'd0;
            width_shortest <= 8'hff;
            width_longest  <= 8'd0;
        end else if (clearing) begin
            fmi_was_high   <= fmi_high;
            width          <= 8'd0;
            pauses         <= 8'd0;
            width_last     <= 8'd0;
            width_shortest <= 8'hff;
            width_longest  <= 8'd0;
        end else begin
            fmi_was_high <= fmi_high;

            if (pause_starts) begin
                width <= 8'd1;
                if (pauses != 8'hff) pauses <= pauses + 8'd1;
            end else if (!fmi_high && width != 8'd0 && width != 8'hff) begin
                width <= width + 8'd1;
            end

            if (pause_ends && width != 8'd0) begin
                width_last <= width;
                if (width < width_shortest) width_shortest <= width;
                if (width > width_longest)  width_longest  <= width;
            end
        end

endmodule
