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
                           DIVIDING = 3'd4, FINISHING = 3'd5;
    localparam logic [1:0] V_LO = 2'b01, V_HI = 2'b11;

    logic [2:0]         state;
    logic [2:0]         timer;
    logic [6:0]         steps;
    logic               retried;
    logic [4:0]         previous;
    logic [4:0]         first_step;
    logic signed [15:0] total;
    logic signed [7:0]  lowest;
    logic signed [7:0]  highest;
    logic               invalid;
    logic [17:0]        low;
    logic [17:0]        high;
    logic signed [18:0] span;
    logic [18:0]        remainder;
    logic [18:0]        divisor;
    logic [4:0]         quotient;

    logic [4:0]         difference;
    logic signed [7:0]  unwrapped;
    logic [17:0]        predicted;
    logic [10:0]        residue;
    logic [17:0]        measured;
    logic [17:0]        target;
    logic signed [27:0] reach_high;
    logic signed [27:0] reach_low;

    // Unwrap each difference about the first one of the window, so all land on one branch
    assign difference = reading - previous;
    assign unwrapped = (steps == 7'd0) ? 8'(difference)
                     : 8'(first_step) + 8'(signed'(5'(difference - first_step)));

    // Take whole cycles from the count and the fraction from the differences (1/2048 cycle units)
    assign predicted = 18'(n) * 18'(count) * 18'd32;
    assign residue = 11'(total) - 11'(predicted);
    assign measured = predicted + 18'(signed'(residue));

    // Extrapolate the end presets to the window's edges
    assign target = 18'(n) << 11;
    assign reach_high = 28'(signed'({1'b0, high})) + ((28'(REACH_HIGH_Q8) * 28'(span)) >>> 8);
    assign reach_low = 28'(signed'({1'b0, low})) - ((28'(REACH_LOW_Q8) * 28'(span)) >>> 8);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            steps <= '0;
            retried <= 1'b0;
            previous <= '0;
            first_step <= '0;
            total <= '0;
            lowest <= '0;
            highest <= '0;
            invalid <= 1'b0;
            low <= '0;
            high <= '0;
            span <= '0;
            remainder <= '0;
            divisor <= '0;
            quotient <= '0;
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
                            previous <= reading;
                            invalid <= !reading_valid;
                            steps <= '0;
                            total <= '0;
                            lowest <= 8'sd127;
                            highest <= -8'sd128;
                            state <= MEASURING;
                        end
                    end

                    // Sum successive monitor differences
                    MEASURING: begin
                        previous <= reading;
                        if (steps == 7'd0)
                            first_step <= difference;
                        total <= total + 16'(unwrapped);
                        if (unwrapped < lowest)
                            lowest <= unwrapped;
                        if (unwrapped > highest)
                            highest <= unwrapped;
                        if (!reading_valid)
                            invalid <= 1'b1;
                        steps <= steps + 7'd1;
                        if (steps == 7'(WINDOW - 1))
                            state <= WAITING;
                    end

                    // Combine with the count; repeat a bad measurement once
                    WAITING: begin
                        if (count_done) begin
                            timer <= '0;
                            if (invalid || (highest - lowest > 8'(SPREAD_LIMIT))) begin
                                if (retried) begin
                                    bad <= 1'b1;
                                    state <= FINISHING;
                                end else begin
                                    retried <= 1'b1;
                                    state <= SETTLING;
                                end
                            end else if (preset == V_LO) begin
                                low <= measured;
                                preset <= V_HI;
                                state <= SETTLING;
                            end else begin
                                high <= measured;
                                span <= 19'(measured) - 19'(low);
                                state <= DIVIDING;
                                quotient <= '0;
                            end
                        end
                    end

                    // Divide G*N + D by 2D by repeated subtraction, which rounds G*N/D
                    DIVIDING: begin
                        if (timer == 3'd0) begin
                            timer <= 3'd1;
                            gain <= (span > 19'sd65535) ? 16'hffff : (span < 0) ? 16'd0 : 16'(span);
                            remainder <= 19'(GAIN_Q12) * 19'(n) + 19'(span);
                            divisor <= 19'(span) << 1;
                            if ((band == 4'd15 && reach_high < signed'(28'(target)))
                                    || (band == 4'd0 && reach_low > signed'(28'(target))))
                                out_of_reach <= 1'b1;
                            if (span <= 0) begin
                                clamped <= 1'b1;
                                trim <= 4'd15;
                                state <= FINISHING;
                            end
                        end else if (remainder >= divisor && quotient != 5'd16) begin
                            remainder <= remainder - divisor;
                            quotient <= quotient + 5'd1;
                        end else begin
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

endmodule
