// Band search on the divided-clock count
module band_search #(
    parameter int SETTLE = 4,
    parameter int TARGET = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       go,
    input  logic       count_done,
    input  logic [7:0] count,
    output logic       count_start,
    output logic [3:0] band,
    output logic       done
);

    localparam logic [1:0] IDLE = 2'd0, SETTLING = 2'd1, COUNTING = 2'd2;

    logic [1:0] state;
    logic [2:0] timer;
    logic [3:0] accepted;
    logic [3:0] trial;
    logic [2:0] step;
    logic       neighbour;
    logic [7:0] error_low;
    logic       low_known;
    logic [7:0] error_high;
    logic [7:0] error;
    logic       slow;

    // A band below the target is kept and the search steps up from it
    assign slow = count < 8'(TARGET);

    // Distance of the count from the target, kept for the final comparison in place of the count
    assign error = slow ? 8'(TARGET) - count : count - 8'(TARGET);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            accepted <= '0;
            trial <= 4'd8;
            step <= '0;
            neighbour <= 1'b0;
            low_known <= 1'b0;
            band <= 4'd8;
            count_start <= 1'b0;
            done <= 1'b0;
        end else begin
            count_start <= 1'b0;
            done <= 1'b0;

            // Start over on go, also from a search cut short by a restart
            if (go) begin
                accepted <= '0;
                trial <= 4'd8;
                band <= 4'd8;
                step <= 3'd3;
                neighbour <= 1'b0;
                low_known <= 1'b0;
                timer <= '0;
                state <= SETTLING;
            end else begin
                case (state)
                    // Let the ring settle in the new band
                    SETTLING: begin
                        timer <= timer + 3'd1;
                        if (timer == 3'(SETTLE - 1)) begin
                            count_start <= 1'b1;
                            state <= COUNTING;
                        end
                    end

                    COUNTING: begin
                        if (count_done) begin
                            if (neighbour) begin
                                // Keep the closer of the final band and its neighbour
                                if (trial == accepted)
                                    band <= (error_low <= error) ? accepted : accepted + 4'd1;
                                else
                                    band <= (error <= error_high) ? accepted : trial;
                                done <= 1'b1;
                                state <= IDLE;
                            end else begin
                                // Keep the trial bit while the band is still slow
                                if (slow) begin
                                    accepted <= trial;
                                    low_known <= 1'b1;
                                end

                                if (step != 3'd0) begin
                                    trial <= (slow ? trial : accepted) | (4'd1 << (step - 3'd1));
                                    band <= (slow ? trial : accepted) | (4'd1 << (step - 3'd1));
                                    step <= step - 3'd1;
                                    timer <= '0;
                                    state <= SETTLING;
                                end else if (slow) begin
                                    // Final trial kept: count the band above unless this is the top band
                                    if (trial == 4'd15) begin
                                        band <= 4'd15;
                                        done <= 1'b1;
                                        state <= IDLE;
                                    end else begin
                                        band <= trial + 4'd1;
                                        neighbour <= 1'b1;
                                        timer <= '0;
                                        state <= SETTLING;
                                    end
                                end else if (low_known) begin
                                    // Final trial dropped: both counts are known
                                    band <= (error_low <= error) ? accepted : trial;
                                    done <= 1'b1;
                                    state <= IDLE;
                                end else begin
                                    // Nothing kept: count band 0
                                    band <= accepted;
                                    neighbour <= 1'b1;
                                    timer <= '0;
                                    state <= SETTLING;
                                end
                            end
                        end
                    end

                    IDLE: ;

                    default: state <= IDLE;
                endcase
            end
        end
    end

    // Keep the distances of the counts either side of the target, which a search writes before it reads
    always_ff @(posedge clk) begin
        if (state == COUNTING && count_done && !neighbour) begin
            if (slow)
                error_low <= error;
            else
                error_high <= error;
        end
    end

endmodule
