// Demo block testbench
`timescale 1ns/1ps

module demo_tb;

    localparam real PERIOD = 10.0;
    localparam real DRIVE_DELAY = 1.0;
    localparam real SAMPLE_DELAY = 3.0;
    localparam real CHECK_DELAY = 1.0;
    localparam integer RESET_CYCLES = 2;
    localparam integer COUNT_CYCLES = 70000;
    localparam integer TIMEOUT_CYCLES = 100000;
    localparam integer PROGRESS_CYCLES = 10000;
    localparam integer ERROR_LIMIT = 100;
    localparam integer MESSAGE_LIMIT = 20;
    localparam integer SEED = 20260;

    // The middle CLEAR comes early enough for the count to wrap after it, at a count whose
    // eleven set bits sleep unless the CLEAR wakes them; EN stays high to check that CLEAR wins.
    localparam [15:0] CLEAR_AT = 16'h0ffe;

    reg         CLK = 1'b0;
    reg         CLEAR = 1'b1;
    reg         EN = 1'b0;
    reg  [7:0]  BANK_D = 8'h00;
    reg         BANK_WE = 1'b1;
    wire [15:0] COUNT;
    wire [7:0]  BANK_Q;
    wire [7:0]  SAMPLE_Q;

    demo dut (
        .CLK(CLK),
        .CLEAR(CLEAR),
        .EN(EN),
        .BANK_D(BANK_D),
        .BANK_WE(BANK_WE),
        .COUNT(COUNT),
        .BANK_Q(BANK_Q),
        .SAMPLE_Q(SAMPLE_Q)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    integer cycle = 0;
    integer errors = 0;
    integer sleep_reports = 0;
    reg     finished = 1'b0;

    task automatic error(input string message);
        begin
            errors = errors + 1;
            if (errors <= MESSAGE_LIMIT)
                $display("demo_tb: error at cycle %0d: %s", cycle, message);
            if (errors == MESSAGE_LIMIT)
                $display("demo_tb: further errors are counted, not printed");
            $fflush();
        end
    endtask

    task automatic finish_run(input pass, input string summary);
        begin
            if (!finished) begin
                finished = 1'b1;
                if (pass)
                    $display("demo_tb: PASS %s", summary);
                else
                    $display("demo_tb: FAIL %s", summary);
                $fflush();
                $finish(0);
            end
        end
    endtask

    // SLEEP pins of the gated registers
    wire [15:0] count_sleep;
    wire [7:0]  bank_sleep;

    genvar i;
    generate
        for (i = 0; i < 16; i = i + 1) begin : count_pin
            assign count_sleep[i] = dut.counter[i].bit_register.SLEEP;

            // Count a SLEEP edge while CLK is low as an error, as the model only prints it.
            always @(count_sleep[i])
                if (CLK === 1'b0 && $time > 0) begin
                    sleep_reports = sleep_reports + 1;
                    error($sformatf("SLEEP of counter bit %0d changed to %b while CLK is low", i, count_sleep[i]));
                end
        end

        for (i = 0; i < 8; i = i + 1) begin : bank_pin
            assign bank_sleep[i] = dut.bank[i].gated_register.SLEEP;

            always @(bank_sleep[i])
                if (CLK === 1'b0 && $time > 0) begin
                    sleep_reports = sleep_reports + 1;
                    error($sformatf("SLEEP of bank bit %0d changed to %b while CLK is low", i, bank_sleep[i]));
                end
        end
    endgenerate

    // time-out
    initial begin
        #(PERIOD * TIMEOUT_CYCLES);
        finish_run(1'b0, $sformatf("time-out after %0d cycles, count %0d, %0d errors", TIMEOUT_CYCLES, COUNT, errors));
    end

    integer    seed = SEED;
    integer    random_word;
    integer    low_left = 0;
    integer    counted = 0;
    integer    wrap_cycle = -1;
    integer    clear_cycle = -1;
    reg [15:0] expected_count = 16'h0000;
    reg [15:0] next_count;
    reg [15:0] expected_wake;
    reg [7:0]  expected_bank = 8'h00;
    reg [7:0]  expected_sample = 8'h00;
    reg [15:0] count_before;
    reg [15:0] sleep_before;
    integer    asleep [0:15];
    integer    bit_index;

    initial begin
        for (bit_index = 0; bit_index < 16; bit_index = bit_index + 1)
            asleep[bit_index] = 0;

        while (counted < COUNT_CYCLES && errors < ERROR_LIMIT) begin
            @(posedge CLK);
            #(DRIVE_DELAY);

            // drive counter inputs
            random_word = $random(seed);
            if (cycle < RESET_CYCLES) begin
                CLEAR = 1'b1;
                EN = 1'b0;
            end else if (clear_cycle < 0 && expected_count == CLEAR_AT) begin
                CLEAR = 1'b1;
                EN = 1'b1;
                clear_cycle = cycle;
            end else if (low_left > 0) begin
                CLEAR = 1'b0;
                EN = 1'b0;
                low_left = low_left - 1;
            end else if (random_word[7:0] < 3) begin
                // Start an EN low stretch of 1 to 32 cycles on about one cycle in 85.
                CLEAR = 1'b0;
                EN = 1'b0;
                low_left = random_word[12:8];
            end else begin
                CLEAR = 1'b0;
                EN = 1'b1;
            end

            // drive bank inputs
            random_word = $random(seed);
            BANK_D = random_word[7:0];
            BANK_WE = cycle < RESET_CYCLES ? 1'b1 : random_word[8];

            // predict the next count
            if (CLEAR)
                next_count = 16'h0000;
            else if (EN)
                next_count = expected_count + 16'd1;
            else
                next_count = expected_count;
            expected_wake = CLEAR ? 16'hffff : next_count ^ expected_count;

            // sample before the CLK fall
            #(SAMPLE_DELAY);
            count_before = COUNT;
            sleep_before = count_sleep;
            if (count_sleep !== ~expected_wake)
                error($sformatf("counter SLEEP is %b, expected %b", count_sleep, ~expected_wake));
            if (bank_sleep !== {8{~BANK_WE}})
                error($sformatf("bank SLEEP is %b with BANK_WE %b", bank_sleep, BANK_WE));

            // update the reference
            if (!CLEAR && EN) begin
                counted = counted + 1;
                if (next_count == 16'h0000 && wrap_cycle < 0)
                    wrap_cycle = cycle;
            end
            expected_count = next_count;
            if (BANK_WE)
                expected_bank = BANK_D;
            expected_sample = BANK_D;

            // check after the CLK fall
            @(negedge CLK);
            #(CHECK_DELAY);
            if (COUNT !== expected_count)
                error($sformatf("COUNT is %h, expected %h", COUNT, expected_count));
            for (bit_index = 0; bit_index < 16; bit_index = bit_index + 1)
                if (sleep_before[bit_index] === 1'b1) begin
                    asleep[bit_index] = asleep[bit_index] + 1;
                    if (COUNT[bit_index] !== count_before[bit_index])
                        error($sformatf("counter bit %0d changed from %b to %b while asleep",
                                        bit_index, count_before[bit_index], COUNT[bit_index]));
                end
            if (BANK_Q !== expected_bank)
                error($sformatf("BANK_Q is %h, expected %h", BANK_Q, expected_bank));
            if (SAMPLE_Q !== expected_sample)
                error($sformatf("SAMPLE_Q is %h, expected %h", SAMPLE_Q, expected_sample));

            cycle = cycle + 1;
            if (cycle % PROGRESS_CYCLES == 0) begin
                $display("demo_tb: cycle %0d, count %0d, %0d errors", cycle, COUNT, errors);
                $fflush();
            end
        end

        if (errors >= ERROR_LIMIT)
            finish_run(1'b0, $sformatf("stopped at cycle %0d after %0d errors, %0d SLEEP changes while CLK is low",
                                       cycle, errors, sleep_reports));

        // check coverage
        if (wrap_cycle < 0)
            error("the count never wrapped");
        if (clear_cycle < 0)
            error("the middle CLEAR never came");
        for (bit_index = 0; bit_index < 16; bit_index = bit_index + 1)
            if (asleep[bit_index] == 0 || asleep[bit_index] == cycle)
                error($sformatf("counter bit %0d was asleep in %0d of %0d cycles", bit_index, asleep[bit_index], cycle));

        $write("demo_tb: cycles asleep by bit 0 to 15:");
        for (bit_index = 0; bit_index < 16; bit_index = bit_index + 1)
            $write(" %0d", asleep[bit_index]);
        $write("\n");

        if (errors == 0)
            finish_run(1'b1, $sformatf("%0d cycles, %0d counted, CLEAR at cycle %0d, wrap at cycle %0d, 0 errors",
                                       cycle, counted, clear_cycle, wrap_cycle));
        else
            finish_run(1'b0, $sformatf("%0d cycles, %0d counted, %0d errors, %0d SLEEP changes while CLK is low",
                                       cycle, counted, errors, sleep_reports));
    end

endmodule
