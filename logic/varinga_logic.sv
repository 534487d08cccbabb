// Varinga digital back end

`timescale 1ns / 1ps

module varinga_logic #(
    parameter logic [9:0] W3 = 10'd64,   // 16.00
    parameter logic [9:0] W4 = 10'd32,   // 8.00
    parameter logic [9:0] W5 = 10'd16,   // 4.00
    parameter logic [9:0] W6 = 10'd8     // 2.00
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_mode,
    input  logic       d1h, d1l,
    input  logic       d2h, d2l,
    input  logic       d3h, d3l,
    input  logic       d4h, d4l,
    input  logic       d5h, d5l,
    input  logic       d6h, d6l,
    input  logic       f0, f1, f2,
    output logic [7:0] dout,
    output logic [1:0] dither,
    output logic       force1, fcode1,
    output logic       force2, fcode2,
    output logic       trim_done,
    output logic       trim_error,
    output logic [9:0] trim_w1,
    output logic [9:0] trim_w2
);

    // Count every sum in signed quarter LSB
    localparam int SW = 16;

    // Test-mode settings (d1, d2): A (0, 0), B (+1, free), C (0, +1), A2 repeats A
    localparam logic [2:0] SET_CHECK = 3'd0;
    localparam logic [2:0] SET_A     = 3'd1;
    localparam logic [2:0] SET_B     = 3'd2;
    localparam logic [2:0] SET_C     = 3'd3;
    localparam logic [2:0] SET_A2    = 3'd4;

    localparam int SAMPLES = 17;

    localparam logic signed [SW-1:0] BACK_END_MAX =
        SW'(W3) + SW'(W4) + SW'(W5) + SW'(W6) + SW'(12);
    localparam logic signed [SW-1:0] BACK_END_MIN =
        -(SW'(W3) + SW'(W4) + SW'(W5) + SW'(W6));

    typedef struct packed {
        logic       test;
        logic [2:0] setting;
        logic [1:0] position;
    } tag_t;

    function automatic logic signed [SW-1:0] weigh(input logic high, input logic low,
                                                   input logic [9:0] weight);
        if (high && !low)
            return SW'(weight);
        else if (low && !high)
            return -SW'(weight);
        else
            return '0;
    endfunction

    function automatic logic signed [1:0] decision(input logic high, input logic low);
        return 2'(high) - 2'(low);
    endfunction

    // Release reset on a rising edge
    logic [1:0] reset_sync;
    logic       rst_int_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign rst_int_n = reset_sync[1];

    // Synchronize test_mode
    logic [1:0] test_sync;
    logic       test_on;

    always_ff @(posedge clk or negedge rst_int_n)
        if (!rst_int_n)
            test_sync <= '0;
        else
            test_sync <= {test_sync[0], test_mode};

    assign test_on = test_sync[1];

    // Carry partial sums and tags along the stages
    tag_t                    issue_tag;
    tag_t                    tag1, tag2, tag3, tag4, tag5, tag6;
    logic signed [SW-1:0]    sum1, sum2, sum3, sum4, sum5, sum6;
    logic signed [SW-1:0]    back3, back4, back5, back6;
    logic                    high6, low6;
    logic signed [1:0]       code1_1, code1_2, code1_3, code1_4, code1_5, code1_6;
    logic signed [1:0]       code2_2, code2_3, code2_4, code2_5, code2_6;
    logic signed [SW-1:0]    coarse;

    // Capture stages 1, 3 and 5 on rising edges
    always_ff @(posedge clk or negedge rst_int_n)
        if (!rst_int_n) begin
            tag1 <= '0;
            sum1 <= '0;
            code1_1 <= '0;
            tag3 <= '0;
            sum3 <= '0;
            back3 <= '0;
            code1_3 <= '0;
            code2_3 <= '0;
            tag5 <= '0;
            sum5 <= '0;
            back5 <= '0;
            code1_5 <= '0;
            code2_5 <= '0;
        end else begin
            tag1 <= issue_tag;
            sum1 <= weigh(d1h, d1l, trim_w1);
            code1_1 <= decision(d1h, d1l);

            tag3 <= tag2;
            sum3 <= sum2 + weigh(d3h, d3l, W3);
            back3 <= weigh(d3h, d3l, W3);
            code1_3 <= code1_2;
            code2_3 <= code2_2;

            tag5 <= tag4;
            sum5 <= sum4 + weigh(d5h, d5l, W5);
            back5 <= back4 + weigh(d5h, d5l, W5);
            code1_5 <= code1_4;
            code2_5 <= code2_4;
        end

    // Capture stages 2, 4 and 6 on falling edges
    always_ff @(negedge clk or negedge rst_int_n)
        if (!rst_int_n) begin
            tag2 <= '0;
            sum2 <= '0;
            code1_2 <= '0;
            code2_2 <= '0;
            tag4 <= '0;
            sum4 <= '0;
            back4 <= '0;
            code1_4 <= '0;
            code2_4 <= '0;
            tag6 <= '0;
            sum6 <= '0;
            back6 <= '0;
            high6 <= 1'b0;
            low6 <= 1'b0;
            code1_6 <= '0;
            code2_6 <= '0;
        end else begin
            tag2 <= tag1;
            sum2 <= sum1 + weigh(d2h, d2l, trim_w2);
            code1_2 <= code1_1;
            code2_2 <= decision(d2h, d2l);

            tag4 <= tag3;
            sum4 <= sum3 + weigh(d4h, d4l, W4);
            back4 <= back3 + weigh(d4h, d4l, W4);
            code1_4 <= code1_3;
            code2_4 <= code2_3;

            tag6 <= tag5;
            sum6 <= coarse;
            back6 <= back5 + weigh(d6h, d6l, W6);
            high6 <= d6h && !d6l;
            low6 <= d6l && !d6h;
            code1_6 <= code1_5;
            code2_6 <= code2_5;
        end

    // Set the flash dither
    // Stage 6 decides only 22 ns before the flash strobe, so the dither is taken
    // combinationally from the registered sum and the live d6 pins.
    assign coarse = sum5 + weigh(d6h, d6l, W6);
    assign dither = tag5.test ? tag5.position : coarse[1:0];

    // Reconstruct the output code
    logic [1:0]           flash;
    logic signed [SW-1:0] code;

    assign flash = 2'(f0) + 2'(f1) + 2'(f2);
    assign code = SW'(128) + (sum6 >>> 2) + $signed(SW'(flash)) - SW'(2);

    always_ff @(posedge clk or negedge rst_int_n)
        if (!rst_int_n)
            dout <= '0;
        else if (code < 0)
            dout <= 8'd0;
        else if (code > 255)
            dout <= 8'd255;
        else
            dout <= code[7:0];

    // Sequence the test mode
    typedef enum logic [1:0] {IDLE, ISSUE, WAIT, HOLD} state_t;

    state_t               state;
    logic [4:0]           issued;
    logic [4:0]           received;
    logic signed [SW-1:0] back_sum [1:4];
    logic signed [3:0]    d2_sum_b;
    logic                 d1_bad, range_bad;
    logic signed [SW-1:0] back_code;
    logic                 finish;

    assign back_code = back6 + $signed(SW'({flash, 2'b00}));

    // Map an issue count to its setting and dither position
    function automatic tag_t issue_plan(input logic [4:0] index);
        tag_t plan;
        logic [4:0] step;
        step = index - 5'd1;
        plan.test = 1'b1;
        plan.setting = index == 0 ? SET_CHECK : 3'(step >> 2) + SET_A;
        plan.position = index == 0 ? 2'd0 : step[1:0];
        return plan;
    endfunction

    // Hold a new run until the last one has left the pipeline
    logic pipeline_empty;

    assign pipeline_empty = !(tag1.test || tag2.test || tag3.test || tag4.test
                              || tag5.test || tag6.test);

    // Choose the next sample
    logic issuing;
    tag_t next_tag;

    assign issuing = test_on && (state == IDLE ? pipeline_empty : state == ISSUE && issued < SAMPLES);
    assign next_tag = issuing ? issue_plan(issued) : '0;

    // Force stage 1 from rising edges
    always_ff @(posedge clk or negedge rst_int_n)
        if (!rst_int_n) begin
            force1 <= 1'b0;
            fcode1 <= 1'b0;
        end else begin
            force1 <= next_tag.test && next_tag.setting != SET_CHECK;
            fcode1 <= next_tag.test && next_tag.setting == SET_B;
        end

    // Force stage 2 from falling edges
    always_ff @(negedge clk or negedge rst_int_n)
        if (!rst_int_n) begin
            force2 <= 1'b0;
            fcode2 <= 1'b0;
        end else begin
            force2 <= issue_tag.test && issue_tag.setting != SET_CHECK && issue_tag.setting != SET_B;
            fcode2 <= issue_tag.test && issue_tag.setting == SET_C;
        end

    // Issue one sample a clock
    always_ff @(posedge clk or negedge rst_int_n)
        if (!rst_int_n) begin
            state <= IDLE;
            issued <= '0;
            issue_tag <= '0;
        end else begin
            issue_tag <= next_tag;
            case (state)
                IDLE: begin
                    issued <= issuing ? 5'd1 : 5'd0;
                    if (issuing)
                        state <= ISSUE;
                end
                ISSUE:
                    if (!test_on)
                        state <= IDLE;
                    else if (issued == SAMPLES)
                        state <= WAIT;
                    else
                        issued <= issued + 5'd1;
                WAIT:
                    if (!test_on)
                        state <= IDLE;
                    else if (finish)
                        state <= HOLD;
                HOLD:
                    if (!test_on)
                        state <= IDLE;
            endcase
        end

    // Accumulate back-end codes as each result arrives
    // The four dither positions resolve the stage-6 residue from -0.6 to +0.375 V,
    // and their end codes say only that it is below -0.525 V or above +0.3 V. An end
    // code counts as over range where stage 6's decision leaves the residue free to
    // pass the resolved range: code 3 at position 0 after d6 = +1, whose residue can
    // reach +0.6 V, and code 0 at position 3 after d6 = 0 or +1, which a converter
    // that has stopped also gives. After d6 = -1 the residue stays above -0.6 V, and
    // after d6 = 0 or -1 it passes +0.3 V by no more than twice stage 6's offset.
    logic over_range;

    assign over_range = (flash == 2'd0 && tag6.position == 2'd3 && !low6)
                     || (flash == 2'd3 && tag6.position == 2'd0 && high6)
                     || back_code <= BACK_END_MIN || back_code >= BACK_END_MAX;

    always_ff @(posedge clk or negedge rst_int_n)
        if (!rst_int_n) begin
            received <= '0;
            for (int i = 1; i <= 4; i++)
                back_sum[i] <= '0;
            d2_sum_b <= '0;
            d1_bad <= 1'b0;
            range_bad <= 1'b0;
        end else if (state == IDLE) begin
            received <= '0;
            for (int i = 1; i <= 4; i++)
                back_sum[i] <= '0;
            d2_sum_b <= '0;
            d1_bad <= 1'b0;
            range_bad <= 1'b0;
        end else if (tag6.test && received < SAMPLES) begin
            received <= received + 5'd1;
            if (tag6.setting == SET_CHECK) begin
                if (code1_6 != 0)
                    d1_bad <= 1'b1;
            end else begin
                back_sum[tag6.setting] <= back_sum[tag6.setting] + back_code;
                if (over_range)
                    range_bad <= 1'b1;
            end
            if (tag6.setting == SET_B)
                d2_sum_b <= d2_sum_b + 4'(code2_6);
        end

    assign finish = state == WAIT && received == SAMPLES;

    // Derive the weights from the sums, with d2 W2 counted in the code of setting B
    logic signed [SW+5:0] w2_new, w1_new, w1_diff, repeat_diff;
    logic                 weights_bad, repeat_bad;

    always_comb begin
        w2_new = ((SW+6)'(back_sum[SET_A]) - (SW+6)'(back_sum[SET_C]) + 2) >>> 2;
        w1_diff = (SW+6)'(back_sum[SET_A]) - (SW+6)'(back_sum[SET_B])
                - (SW+6)'(d2_sum_b) * w2_new;
        w1_new = (w1_diff + 2) >>> 2;
        repeat_diff = (SW+6)'(back_sum[SET_A2]) - (SW+6)'(back_sum[SET_A]);
        repeat_bad = repeat_diff > 8 || repeat_diff < -8;
        weights_bad = w2_new < 0 || w2_new > 1023 || w1_new < 0 || w1_new > 1023;
    end

    // Write the weights or reject the run
    always_ff @(posedge clk or negedge rst_int_n)
        if (!rst_int_n) begin
            trim_w1 <= 10'd256;
            trim_w2 <= 10'd128;
            trim_done <= 1'b0;
            trim_error <= 1'b0;
        end else if (!test_on) begin
            trim_done <= 1'b0;
            trim_error <= 1'b0;
        end else if (finish) begin
            if (d1_bad || range_bad || repeat_bad || weights_bad) begin
                trim_error <= 1'b1;
            end else begin
                trim_w1 <= w1_new[9:0];
                trim_w2 <= w2_new[9:0];
                trim_done <= 1'b1;
            end
        end

endmodule
