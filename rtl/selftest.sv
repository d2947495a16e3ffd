// Self-test of count, lock and monitored phase
module selftest #(
    parameter int TARGET = 64,
    parameter int DURATION = 1024,
    parameter int PHASE_WINDOW = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       locked,
    input  logic       count_start,
    input  logic       count_done,
    input  logic [7:0] count,
    input  logic [4:0] reading,
    input  logic       reading_valid,
    output logic       running,
    output logic [3:0] result
);

    logic [10:0] timer;
    logic        armed;
    logic        count_seen;
    logic        count_pass;
    logic        phase_pass;
    logic [4:0]  phase;
    logic [4:0]  offset;
    logic [4:0]  distance;
    logic        count_good;

    // A window reads one count either side of TARGET when the divided edge meets the sampling edge
    assign count_good = (count >= 8'(TARGET - 1)) && (count <= 8'(TARGET + 1));

    assign offset = reading - phase;
    assign distance = offset[4] ? 5'd0 - offset : offset;

    // Report done, count pass, lock pass and phase pass in result
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            armed <= 1'b0;
            count_seen <= 1'b0;
            count_pass <= 1'b0;
            phase_pass <= 1'b0;
            result <= '0;
        end else if (!running) begin
            if (start) begin
                if (locked) begin
                    running <= 1'b1;
                    armed <= 1'b0;
                    count_seen <= 1'b0;
                    count_pass <= 1'b0;
                    phase_pass <= reading_valid;
                    result <= '0;
                end else begin
                    result <= 4'b0001;
                end
            end
        end else begin
            // Check the first window that starts after the self-test, to the counter's one count
            if (count_start)
                armed <= 1'b1;
            if (armed && count_done && !count_seen) begin
                count_seen <= 1'b1;
                count_pass <= count_good;
            end

            // Check every reading against the first one
            if (!reading_valid || distance > 5'(PHASE_WINDOW))
                phase_pass <= 1'b0;

            // Finish after the hold time, or at once if lock is lost
            if (!locked || timer == 11'(DURATION - 1)) begin
                running <= 1'b0;
                result <= {phase_pass && reading_valid && distance <= 5'(PHASE_WINDOW), locked,
                           count_seen && count_pass, 1'b1};
            end
        end
    end

    // Time the run and hold its first reading, both taken at the start
    always_ff @(posedge clk) begin
        if (!running) begin
            timer <= '0;
            phase <= reading;
        end else begin
            timer <= timer + 11'd1;
        end
    end

endmodule
