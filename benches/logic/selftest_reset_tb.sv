// ==============================================================================
// selftest_reset_tb.sv  counter outputs after reset from unknown power-up states
// ==============================================================================

`timescale 1ns / 1ps

module selftest_reset_tb;

    localparam real HALF_PERIOD = 1e9 / 13.56e6 / 2;
    localparam int  CASES       = 4;
    localparam real ENTRY       = 2000;
    localparam real EXIT        = 6000;
    localparam real FINISH      = 8000;

    // -------------------------------------------------------------------------
    // Carrier
    // -------------------------------------------------------------------------

    logic field = 1'b0;

    always #(HALF_PERIOD) field = ~field;

    // -------------------------------------------------------------------------
    // Counters under test
    // -------------------------------------------------------------------------

    logic [CASES-1:0] carrier_hold;
    logic [CASES-1:0] carrier_free;
    logic [CASES-1:0] carrier;
    logic [CASES-1:0] test_en;
    logic [CASES-1:0] fmi;
    logic [CASES-1:0] clear;
    logic [31:0]      counts [CASES];

    for (genvar index = 0; index < CASES; index++) begin : dut
        assign carrier[index] = carrier_free[index] ? field : carrier_hold[index];

        selftest counter (
            .carrier        (carrier[index]),
            .test_en        (test_en[index]),
            .fmi            (fmi[index]),
            .clear          (clear[index]),
            .pauses         (counts[index][31:24]),
            .width_last     (counts[index][23:16]),
            .width_shortest (counts[index][15:8]),
            .width_longest  (counts[index][7:0])
        );
    end

    // -------------------------------------------------------------------------
    // Power-up states
    // -------------------------------------------------------------------------

    // 0  every input unknown, the carrier starts, then TEST_EN is pulled low
    // 1  CLEAR held through entry, FMI unknown until entry and then low
    // 2  pins floating, no field until just before entry
    // 3  TEST_EN high with the carrier running, then lowered
    initial begin
        carrier_free = 4'b0000;
        carrier_hold = 4'bzxxx;
        test_en      = 4'b1zxx;
        fmi          = 4'bxzxx;
        clear        = 4'bxzxx;

        #100;
        carrier_free = 4'b1011;
        test_en      = 4'b1000;

        #200;
        fmi          = 4'b1100;
        clear        = 4'b0010;

        #500;
        test_en[3]   = 1'b0;

        #(ENTRY - 900);
        carrier_free = 4'b1111;
        fmi[0]       = 1'b1;

        #100;
        test_en      = 4'b1111;
        fmi[1]       = 1'b0;

        #1000;
        clear[1]     = 1'b0;
        fmi[1]       = 1'b1;

        #(EXIT - ENTRY - 1000);
        test_en      = 4'b0000;
    end

    // -------------------------------------------------------------------------
    // Unknown output bits
    // -------------------------------------------------------------------------

    // Outputs are sampled on every carrier edge from ten periods after entry,
    // well past the release on the second gated edge, and through exit. Each
    // output bit that is ever unknown counts once.
    logic [31:0] unknown [CASES];
    logic [31:0] word;
    int          samples;

    initial begin
        for (int index = 0; index < CASES; index++) unknown[index] = '0;
        samples = 0;

        #(ENTRY + 20 * HALF_PERIOD);
        while ($realtime < FINISH) begin
            @(field);
            #1;
            samples++;
            for (int index = 0; index < CASES; index++) begin
                word = counts[index];
                for (int bit_index = 0; bit_index < 32; bit_index++)
                    if (word[bit_index] !== 1'b0 && word[bit_index] !== 1'b1)
                        unknown[index][bit_index] = 1'b1;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Result
    // -------------------------------------------------------------------------

    int total;

    initial begin
        #(FINISH + 10);
        total = 0;
        for (int index = 0; index < CASES; index++) begin
            $display("case %0d  unknown bits %0d  %b", index, $countones(unknown[index]), counts[index]);
            total += $countones(unknown[index]);
        end
        if (samples < 100) $fatal(1, "only %0d samples taken", samples);
        $display("unknown_after_reset = %0d", total);
        $finish;
    end

endmodule
