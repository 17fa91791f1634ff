`timescale 1ns / 1ps

module tusk_token_tb;

    localparam real SLOT_NS = 400.0;
    localparam real STEP_NS = 0.1;
    localparam real VHS = 5.0;
    localparam real WID_START_NS = 50.0;
    localparam real DRIVE_SAMPLE_NS = 100.0;
    localparam real WIDTH_TOLERANCE_NS = 10.0;
    localparam real IDLE_BAND = 0.1;

    function automatic real width_ns(input int port);
        case (port)
            0: return 100.0;
            1: return 150.0;
            2: return 200.0;
            default: return 250.0;
        endcase
    endfunction

    logic       tick = 1'b0;
    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic       dir = 1'b0;
    logic       tok = 1'b0;
    logic       tok_rev = 1'b0;
    logic       chained = 1'b0;
    logic [3:0] pol = 4'b0101;
    logic [3:0] wid = 4'b0000;
    real        vhs = VHS;

    always #(STEP_NS / 2) tick = ~tick;
    always #(SLOT_NS / 2) clk = ~clk;

    // each wid pin pulses in every slot with a width of its own
    for (genvar i = 0; i < 4; i++) begin : pulses
        always @(negedge clk) begin
            #(WID_START_NS) wid[i] = 1'b1;
            #(width_ns(i)) wid[i] = 1'b0;
        end
    end

    // two registers, chained as slices are when chained is set
    logic [3:0] d_first, d_second;
    logic       first_tok_out, first_tok_rev_out, second_tok_out, second_tok_rev_out;
    logic       first_tok_rev, second_tok, second_tok_rev;

    assign first_tok_rev  = chained ? second_tok_rev_out : tok_rev;
    assign second_tok     = chained ? first_tok_out : 1'b0;
    assign second_tok_rev = chained ? tok_rev : 1'b0;

    tusk_token u_first (
        .clk, .rst_n, .dir, .tok, .tok_rev(first_tok_rev), .pol, .wid, .d(d_first),
        .tok_out(first_tok_out), .tok_rev_out(first_tok_rev_out)
    );

    tusk_token u_second (
        .clk, .rst_n, .dir, .tok(second_tok), .tok_rev(second_tok_rev), .pol, .wid, .d(d_second),
        .tok_out(second_tok_out), .tok_rev_out(second_tok_rev_out)
    );

    // row lines of the first register
    real row0, row1, row2, row3;

    tusk_channel_rn #(.STEP_NS(STEP_NS)) u_channel0 (.tick, .d(d_first[0]), .vhs, .row(row0));
    tusk_channel_rn #(.STEP_NS(STEP_NS)) u_channel1 (.tick, .d(d_first[1]), .vhs, .row(row1));
    tusk_channel_rn #(.STEP_NS(STEP_NS)) u_channel2 (.tick, .d(d_first[2]), .vhs, .row(row2));
    tusk_channel_rn #(.STEP_NS(STEP_NS)) u_channel3 (.tick, .d(d_first[3]), .vhs, .row(row3));

    function automatic real row(input int channel);
        case (channel)
            0: return row0;
            1: return row1;
            2: return row2;
            default: return row3;
        endcase
    endfunction

    // expectation of the slot that starts at the next falling edge, in channels 0 to 7 of the pair
    int    next_channel = -1;
    bit    next_judged = 1'b0;
    int    slot_channel = -1;
    bit    slot_judged = 1'b0;
    int    slot_index = 0;
    string slot_case = "";
    logic [3:0] slot_pol;

    // score
    int    failures = 0;
    int    checks = 0;
    string case_name = "power-up";
    int    slot_count = 0;

    task automatic check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            $display("miss at %0.1f ns, %s, slot %0d: %s", $realtime, slot_case, slot_index, what);
        end
    endtask

    // 50% crossings and extremes of each row line in the running slot
    bit  above [4];
    int  crossings [4];
    real first_time [4], second_time [4];
    bit  first_rising [4], second_rising [4];
    real lowest [4], highest [4];

    task automatic clear_slot();
        for (int i = 0; i < 4; i++) begin
            crossings[i] = 0;
            lowest[i] = row(i);
            highest[i] = row(i);
        end
    endtask

    initial begin
        for (int i = 0; i < 4; i++)
            above[i] = 1'b0;
        clear_slot();
    end

    always @(posedge tick) begin
        for (int i = 0; i < 4; i++) begin
            real level;
            level = row(i);
            if (level < lowest[i]) lowest[i] = level;
            if (level > highest[i]) highest[i] = level;
            if ((level > vhs / 2) != above[i]) begin
                above[i] = !above[i];
                if (crossings[i] == 0) begin
                    first_time[i] = $realtime;
                    first_rising[i] = above[i];
                end else if (crossings[i] == 1) begin
                    second_time[i] = $realtime;
                    second_rising[i] = above[i];
                end
                crossings[i]++;
            end
        end
    end

    // A slot is good when the selected row pulses once at its polarity with its own
    // port's width and the other rows hold their idle levels.
    task automatic judge_rows();
        for (int i = 0; i < 4; i++) begin
            bit  idle_high;
            real width, end_level;
            idle_high = slot_pol[i];
            end_level = row(i);
            if (i == slot_channel) begin
                check(crossings[i] == 2 && first_rising[i] != idle_high && second_rising[i] == idle_high,
                      $sformatf("row %0d (pol %0d) crosses 50%% %0d times, expected one pulse", i, idle_high, crossings[i]));
                if (crossings[i] == 2) begin
                    width = second_time[i] - first_time[i];
                    check(width > width_ns(i) - WIDTH_TOLERANCE_NS && width < width_ns(i) + WIDTH_TOLERANCE_NS,
                          $sformatf("row %0d pulses %0.1f ns, its wid is %0.0f ns", i, width, width_ns(i)));
                end
            end else begin
                check(idle_high ? lowest[i] > (1.0 - IDLE_BAND) * vhs : highest[i] < IDLE_BAND * vhs,
                      $sformatf("row %0d leaves its idle level (%0.2f to %0.2f V, pol %0d) while channel %0d is selected",
                                i, lowest[i], highest[i], idle_high, slot_channel));
            end
            check(idle_high ? end_level > (1.0 - IDLE_BAND) * vhs : end_level < IDLE_BAND * vhs,
                  $sformatf("row %0d ends the slot at %0.2f V, pol %0d", i, end_level, idle_high));
        end
    endtask

    always @(negedge clk) begin
        if (slot_judged)
            judge_rows();
        slot_channel = next_channel;
        slot_judged = next_judged;
        slot_case = case_name;
        slot_pol = pol;
        slot_index = slot_count++;
        clear_slot();
    end

    // drive of both registers while every wid is high
    function automatic logic [3:0] selected(input int channel, input int first);
        return (channel >= first && channel < first + 4) ? 4'b0001 << (channel - first) : 4'b0000;
    endfunction

    always @(negedge clk) begin
        #(DRIVE_SAMPLE_NS);
        if (slot_judged) begin
            check(d_first === (pol ^ selected(slot_channel, 0)),
                  $sformatf("first register drives %b, expected %b", d_first, pol ^ selected(slot_channel, 0)));
            check(d_second === (pol ^ selected(slot_channel, 4)),
                  $sformatf("second register drives %b, expected %b", d_second, pol ^ selected(slot_channel, 4)));
        end
    end

    // A call returns 1 ns into the slot that it names. Inputs set after it are taken at the
    // edge that starts the next slot, but pol reaches the rows at once.
    task automatic slot(input int channel, input bit judged = 1'b1);
        next_channel = channel;
        next_judged = judged;
        @(negedge clk);
        #1;
    endtask

    initial begin
        // power-up and reset, rows settle to pol 0101
        slot(-1, 1'b0);
        slot(-1, 1'b0);
        rst_n = 1'b1;
        slot(-1, 1'b0);

        case_name = "forward walk, pol 0101";
        slot(-1);
        tok = 1'b1;
        slot(0);
        tok = 1'b0;
        slot(1);
        slot(2);
        slot(3);
        slot(-1);

        // pol changes inside a slot that is not judged
        slot(-1, 1'b0);
        case_name = "reverse walk, pol 1010";
        pol = 4'b1010;
        dir = 1'b1;
        slot(-1);
        tok_rev = 1'b1;
        slot(3);
        tok_rev = 1'b0;
        slot(2);
        slot(1);
        slot(0);
        slot(-1);

        // reset arrives 20 ns into the slot that would hold channel 2
        slot(-1, 1'b0);
        case_name = "reset in the middle of a walk";
        pol = 4'b0101;
        dir = 1'b0;
        slot(-1);
        tok = 1'b1;
        slot(0);
        tok = 1'b0;
        slot(1);
        slot(-1);
        #19 rst_n = 1'b0;
        #100 rst_n = 1'b1;
        slot(-1);
        slot(-1);
        tok = 1'b1;
        slot(0);
        tok = 1'b0;
        slot(1);
        slot(2);
        slot(3);
        slot(-1);

        // dir turns 1 ns after the edge that selects channel 2
        case_name = "dir changed at a slot boundary";
        tok = 1'b1;
        slot(0);
        tok = 1'b0;
        slot(1);
        slot(2);
        dir = 1'b1;
        slot(1);
        slot(0);
        slot(-1);

        case_name = "two chained registers, dir 1";
        chained = 1'b1;
        slot(-1);
        tok_rev = 1'b1;
        slot(7);
        tok_rev = 1'b0;
        for (int channel = 6; channel >= 0; channel--)
            slot(channel);
        slot(-1);

        case_name = "two chained registers, dir 0";
        dir = 1'b0;
        slot(-1);
        tok = 1'b1;
        slot(0);
        tok = 1'b0;
        for (int channel = 1; channel < 8; channel++)
            slot(channel);
        slot(-1);
        slot(-1, 1'b0);

        $display("judged checks = %0d", checks);
        $display("logic.failures = %0d", failures);
        $finish;
    end

endmodule
