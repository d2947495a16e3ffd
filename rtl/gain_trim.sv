// Ring gain measurement and pump trim
module gain_trim #(
    parameter int SETTLE = 6,
    parameter int WINDOW = 64,
    parameter int SPREAD_LIMIT = 5,
    parameter int GAIN_Q12 = 1692,
    parameter int REACH_HIGH_Q8 = 376,
    parameter int REACH_LOW_Q8 = 371
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        go,
    input  logic [4:0]  n,
    input  logic [3:0]  band,
    input  logic        count_done,
    input  logic [7:0]  count,
    input  logic [4:0]  reading,
    input  logic        reading_valid,
    output logic        count_start,
    output logic [1:0]  preset,
    output logic        done,
    output logic [3:0]  trim,
    output logic [15:0] gain,
    output logic        clamped,
    output logic        bad,
    output logic        out_of_reach
);

    localparam logic [2:0] IDLE = 3'd0, SETTLING = 3'd1, MEASURING = 3'd2, WAITING = 3'd3,
                           REACHING = 3'd4, DIVIDING = 3'd5, FINISHING = 3'd6;
    localparam logic [1:0] V_LO = 2'b01, V_HI = 2'b11;
    localparam logic [8:0] REACH_HIGH = 9'(REACH_HIGH_Q8), REACH_LOW = 9'(REACH_LOW_Q8);

    logic [2:0]         state;
    logic [2:0]         timer;
    logic               retried;

    logic [6:0]         steps;
    logic [4:0]         previous;
    logic [4:0]         first_step;
    logic [10:0]        total;
    logic signed [4:0]  lowest;
    logic signed [4:0]  highest;
    logic               invalid;
    logic [17:0]        low;
    logic signed [18:0] span;
    logic signed [29:0] reach;
    logic [18:0]        remainder;
    logic [4:0]         quotient;

    logic [4:0]         difference;
    logic signed [4:0]  deviation;
    logic [17:0]        predicted;
    logic [10:0]        residue;
    logic [17:0]        measured;
    logic [17:0]        target;
    logic               end_band;
    logic signed [18:0] margin;
    logic [8:0]         reach_factor;
    logic signed [29:0] reach_next;
    logic [18:0]        divisor;
    logic               subtract;

    // Take each difference about the first one of the window, so all land on one branch
    assign difference = reading - previous;
    assign deviation = signed'(difference - first_step);

    // Take whole cycles from the count and the fraction from the differences (1/2048 cycle units). The
    // window's sum is the first difference once a step plus the deviations, and only its low 11 bits count.
    assign predicted = 18'(n) * 18'(count) * 18'd32;
    assign residue = total + 11'(WINDOW * first_step) - 11'(predicted);
    assign measured = predicted + 18'(signed'(residue));

    // Extrapolate an end preset to the window's edge: out of reach where the preset's distance from the
    // target, 256 times, outweighs the reach factor times D. REACHING forms twice that sum one bit of the
    // factor a cycle, starting from the distance, which the nine doublings scale by 512.
    assign target = 18'(n) << 11;
    assign end_band = (band == 4'd15) || (band == 4'd0);
    assign margin = (band == 4'd15) ? 19'(measured) - 19'(target) : 19'(target) - 19'(low);
    assign reach_factor = (band == 4'd15) ? REACH_HIGH : REACH_LOW;
    assign reach_next = (reach <<< 1) + (reach_factor[steps[3:0]] ? 30'(span) <<< 1 : 30'sd0);

    // Divide G*N + D by 2D by repeated subtraction, which rounds G*N/D
    assign divisor = {span[17:0], 1'b0};
    assign subtract = (remainder >= divisor) && (quotient != 5'd16);

    // Sequence the measurement and set the results
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            retried <= 1'b0;
            preset <= V_LO;
            count_start <= 1'b0;
            done <= 1'b0;
            trim <= 4'd4;
            gain <= '0;
            clamped <= 1'b0;
            bad <= 1'b0;
            out_of_reach <= 1'b0;
        end else begin
            count_start <= 1'b0;
            done <= 1'b0;
            if (clear) begin
                clamped <= 1'b0;
                bad <= 1'b0;
                out_of_reach <= 1'b0;
            end

            // Start over on go, also from a measurement cut short by a restart
            if (go) begin
                preset <= V_LO;
                retried <= 1'b0;
                clamped <= 1'b0;
                bad <= 1'b0;
                out_of_reach <= 1'b0;
                timer <= '0;
                state <= SETTLING;
            end else begin
                case (state)
                    // Settle at the preset, then start the count and the readings together. A new preset
                    // reaches the decoded reading four cycles after it is set, so six leave two to spare.
                    SETTLING: begin
                        timer <= timer + 3'd1;
                        if (timer == 3'(SETTLE - 1)) begin
                            count_start <= 1'b1;
                            state <= MEASURING;
                        end
                    end

                    MEASURING: begin
                        if (steps == 7'(WINDOW - 1))
                            state <= WAITING;
                    end

                    // Combine with the count; repeat a bad measurement once
                    WAITING: begin
                        if (count_done) begin
                            timer <= '0;
                            if (invalid || (6'(highest) - 6'(lowest) > 6'(SPREAD_LIMIT))) begin
                                if (retried) begin
                                    bad <= 1'b1;
                                    state <= FINISHING;
                                end else begin
                                    retried <= 1'b1;
                                    state <= SETTLING;
                                end
                            end else if (preset == V_LO) begin
                                preset <= V_HI;
                                state <= SETTLING;
                            end else begin
                                state <= end_band ? REACHING : DIVIDING;
                            end
                        end
                    end

                    // Check the reach of an end band
                    REACHING: begin
                        if (steps == 7'd0) begin
                            if (reach_next < 0)
                                out_of_reach <= 1'b1;
                            state <= DIVIDING;
                        end
                    end

                    DIVIDING: begin
                        if (timer == 3'd0) begin
                            timer <= 3'd1;
                            gain <= (span > 19'sd65535) ? 16'hffff : (span < 0) ? 16'd0 : 16'(span);
                            if (span <= 0) begin
                                clamped <= 1'b1;
                                trim <= 4'd15;
                                state <= FINISHING;
                            end
                        end else if (!subtract) begin
                            if (quotient == 5'd0) begin
                                trim <= 4'd1;
                                clamped <= 1'b1;
                            end else if (quotient > 5'd15) begin
                                trim <= 4'd15;
                                clamped <= 1'b1;
                            end else begin
                                trim <= quotient[3:0];
                            end
                            state <= FINISHING;
                        end
                    end

                    FINISHING: begin
                        done <= 1'b1;
                        preset <= V_LO;
                        state <= IDLE;
                    end

                    IDLE: ;

                    default: state <= IDLE;
                endcase
            end
        end
    end

    // Keep the measurement and the arithmetic in registers without reset, because each state writes them
    // before any later state reads them
    always_ff @(posedge clk) begin
        case (state)
            SETTLING: begin
                previous <= reading;
                invalid <= !reading_valid;
                steps <= '0;
            end

            // Sum the deviations from the first difference and keep their extremes
            MEASURING: begin
                previous <= reading;
                if (!reading_valid)
                    invalid <= 1'b1;
                steps <= steps + 7'd1;
                if (steps == 7'd0) begin
                    first_step <= difference;
                    total <= '0;
                    lowest <= '0;
                    highest <= '0;
                end else begin
                    total <= total + 11'(deviation);
                    if (deviation < lowest)
                        lowest <= deviation;
                    if (deviation > highest)
                        highest <= deviation;
                end
            end

            WAITING: begin
                if (preset == V_LO)
                    low <= measured;
                span <= 19'(measured) - 19'(low);
                reach <= 30'(margin);
                steps <= 7'd8;
                quotient <= '0;
            end

            REACHING: begin
                reach <= reach_next;
                steps <= steps - 7'd1;
            end

            DIVIDING: begin
                if (timer == 3'd0) begin
                    remainder <= 19'(GAIN_Q12) * 19'(n) + 19'(span);
                end else if (subtract) begin
                    remainder <= remainder - divisor;
                    quotient <= quotient + 5'd1;
                end
            end

            default: ;
        endcase
    end

endmodule
