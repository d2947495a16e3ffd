// Calibration sequencer
module ctrl #(
    parameter int START_CYCLES = 16,
    parameter int ZERO_CYCLES = 8,
    parameter int PRECHARGE_CYCLES = 160,
    parameter int ACQUIRE_CYCLES = 512
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       restart,
    input  logic       band_override,
    input  logic       trim_override,
    input  logic       band_done,
    input  logic       trim_done,
    input  logic [1:0] trim_preset,
    input  logic       trim_clamped,
    input  logic       trim_bad,
    input  logic       out_of_reach,
    input  logic       locked_now,
    input  logic       lost,
    output logic [3:0] state,
    output logic       bias_en,
    output logic       pfd_en,
    output logic [1:0] ctl_sel,
    output logic       zero,
    output logic       zero_store,
    output logic       band_go,
    output logic       trim_go,
    output logic       lock_enable,
    output logic       starting,
    output logic       count_clear,
    output logic       calibrating,
    output logic       locked,
    output logic       cal_fail,
    output logic       acquire_timeout
);

    localparam logic [3:0] IDLE = 4'd0, START = 4'd1, BAND = 4'd2, ZERO = 4'd3, TRIM = 4'd4,
                           PRECHARGE = 4'd5, ACQUIRE = 4'd6, LOCKED = 4'd7, FAIL = 4'd8;
    localparam logic [1:0] LOOP = 2'b00, V_MID = 2'b10;

    logic [9:0] timer;
    logic [7:0] precharged;
    logic       retried;

    // Drive the IP from the state
    always_comb begin
        bias_en = (state != IDLE);
        pfd_en = (state == ACQUIRE) || (state == ZERO) || (state == LOCKED);
        ctl_sel = pfd_en ? LOOP : (state == TRIM) ? trim_preset : V_MID;
        zero = (state == ZERO);
        lock_enable = pfd_en;
        locked = (state == LOCKED);
        cal_fail = (state == FAIL);
        starting = (state == START);
        calibrating = bias_en && !locked && !cal_fail;

        // Drop a count window left over from an earlier step before the next step starts one
        count_clear = !bias_en || starting || (state == PRECHARGE) || cal_fail;
    end

    // Count precharge cycles since the loop last drove vctrl. The idle state clears the count, so it needs no
    // reset of its own.
    always_ff @(posedge clk) begin
        if (!bias_en || pfd_en)
            precharged <= '0;
        else if (precharged != 8'hff)
            precharged <= precharged + 8'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            retried <= 1'b0;
            zero_store <= 1'b0;
            band_go <= 1'b0;
            trim_go <= 1'b0;
            acquire_timeout <= 1'b0;
        end else begin
            zero_store <= 1'b0;
            band_go <= 1'b0;
            trim_go <= 1'b0;
            timer <= timer + 10'd1;
            if (!enable) begin
                state <= IDLE;
            end else if (restart || ((state == ZERO || state == LOCKED) && lost) || state == IDLE) begin
                // Start over, also after a write of N or a loss of lock
                state <= START;
                timer <= '0;
                retried <= 1'b0;
                acquire_timeout <= 1'b0;
            end else begin
                case (state)
                    // Wait for bias and for the divider to take a new N
                    START: begin
                        if (timer == 10'(START_CYCLES - 1)) begin
                            timer <= '0;
                            if (band_override && trim_override) begin
                                state <= PRECHARGE;
                            end else if (band_override) begin
                                trim_go <= 1'b1;
                                state <= TRIM;
                            end else begin
                                band_go <= 1'b1;
                                state <= BAND;
                            end
                        end
                    end

                    BAND: begin
                        timer <= '0;
                        if (band_done) begin
                            if (trim_override) begin
                                state <= PRECHARGE;
                            end else begin
                                trim_go <= 1'b1;
                                state <= TRIM;
                            end
                        end
                    end

                    TRIM: begin
                        timer <= '0;
                        if (trim_done)
                            state <= (trim_clamped || trim_bad || out_of_reach) ? FAIL : PRECHARGE;
                    end

                    // Hold vctrl at V_mid until it has settled there
                    PRECHARGE: begin
                        timer <= '0;
                        if (precharged >= 8'(PRECHARGE_CYCLES))
                            state <= ACQUIRE;
                    end

                    // Close the loop; retry once after a time-out
                    ACQUIRE: begin
                        if (locked_now) begin
                            timer <= '0;
                            state <= ZERO;
                        end else if (timer == 10'(ACQUIRE_CYCLES - 1)) begin
                            timer <= '0;
                            if (retried) begin
                                acquire_timeout <= 1'b1;
                                state <= FAIL;
                            end else begin
                                retried <= 1'b1;
                                state <= PRECHARGE;
                            end
                        end
                    end

                    // Store the monitor's own offset at the lock frequency, with the loop still closed.
                    // A zero taken with the ring off frequency would scale the path offset by the error.
                    ZERO: begin
                        if (timer == 10'(ZERO_CYCLES - 1)) begin
                            zero_store <= 1'b1;
                            timer <= '0;
                            state <= LOCKED;
                        end
                    end

                    LOCKED: timer <= '0;

                    FAIL: timer <= '0;

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
