// Demo block: gated counter and register bank

module demo (
    input         CLK,
    input         CLEAR,
    input         EN,
    input  [7:0]  BANK_D,
    input         BANK_WE,
    output [15:0] COUNT,
    output [7:0]  BANK_Q,
    output [7:0]  SAMPLE_Q
);

    // counter bits toggle on the CLK fall
    wire [15:0] sleep;
    wire [15:0] carry;

    genvar i;
    generate
        for (i = 0; i < 16; i = i + 1) begin : counter
            if (i == 0) begin : first
                assign carry[i] = EN;
            end else begin : next
                assign carry[i] = carry[i - 1] & COUNT[i - 1];
            end

            // wake a bit only when it changes, with SLEEP moving only while CLK is high
            sg13g2_dlhq_1 sleep_latch (
                .D(~(CLEAR | carry[i])),
                .GATE(CLK),
                .Q(sleep[i])
            );

            ANQ_GDFF_1 bit_register (
                .CLK(CLK),
                .D(~(CLEAR | COUNT[i])),
                .SLEEP(sleep[i]),
                .Q(COUNT[i])
            );
        end
    endgenerate

    // bank written while BANK_WE is high
    wire bank_sleep;

    sg13g2_dlhq_1 bank_latch (
        .D(~BANK_WE),
        .GATE(CLK),
        .Q(bank_sleep)
    );

    generate
        for (i = 0; i < 8; i = i + 1) begin : bank
            ANQ_GDFF_1 gated_register (
                .CLK(CLK),
                .D(BANK_D[i]),
                .SLEEP(bank_sleep),
                .Q(BANK_Q[i])
            );

            ANQ_TGFF_1 plain_register (
                .CLK(CLK),
                .D(BANK_D[i]),
                .Q(SAMPLE_Q[i])
            );
        end
    endgenerate

endmodule
