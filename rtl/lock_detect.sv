// Lock and loss-of-lock detection
module lock_detect #(
    parameter int TARGET = 64,
    parameter int HOLD = 32,
    parameter int LOCK_WINDOW = 2,
    parameter int LOSS_WINDOW = 4,
    parameter int LOSS_READINGS = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       count_done,
    input  logic [7:0] count,
    input  logic [4:0] reading,
    input  logic       reading_valid,
    input  logic       hold,
    output logic       count_start,
    output logic       locked,
    output logic       lost
);

    logic [4:0] phase;
    logic       first;
    logic [5:0] run;
    logic [2:0] misses;
    logic [4:0] offset;
    logic [4:0] distance;
    logic       count_good;

    // Compare each reading with the held one, modulo 32
    assign offset = reading - phase;
    assign distance = offset[4] ? 5'd0 - offset : offset;
    assign count_good = (count >= 8'(TARGET - 1)) && (count <= 8'(TARGET + 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first <= 1'b1;
            run <= '0;
            misses <= '0;
            phase <= '0;
            count_start <= 1'b0;
            locked <= 1'b0;
            lost <= 1'b0;
        end else if (!enable) begin
            first <= 1'b1;
            run <= '0;
            misses <= '0;
            count_start <= 1'b0;
            locked <= 1'b0;
            lost <= 1'b0;
        end else begin
            // Run count windows back to back
            count_start <= first || count_done;
            first <= 1'b0;
            lost <= 1'b0;

            if (!locked) begin
                // Hold a reading while later ones stay close to it
                if (!hold) begin
                    if (reading_valid && distance <= 5'(LOCK_WINDOW)) begin
                        if (run != 6'(HOLD))
                            run <= run + 6'd1;
                    end else begin
                        phase <= reading;
                        run <= '0;
                    end
                end

                // Hold the phase at lock, which the loop may have moved slightly during the run
                if (count_done && count_good && run == 6'(HOLD)) begin
                    locked <= 1'b1;
                    misses <= '0;
                    if (reading_valid && !hold)
                        phase <= reading;
                end
            end else begin
                // Count readings far from the locked phase, skipping those of the zero mode
                if (!hold) begin
                    if (!reading_valid || distance > 5'(LOSS_WINDOW))
                        misses <= misses + 3'd1;
                    else
                        misses <= '0;
                end

                if ((count_done && !count_good) || (!hold && misses == 3'(LOSS_READINGS - 1)
                        && (!reading_valid || distance > 5'(LOSS_WINDOW)))) begin
                    locked <= 1'b0;
                    lost <= 1'b1;
                    run <= '0;
                end
            end
        end
    end

endmodule
