// Register block
module regs #(
    parameter logic [4:0] N_RESET = 5'd20
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bus_sel,
    input  logic        bus_wr,
    input  logic [3:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,

    input  logic [15:0] status,
    input  logic [3:0]  band,
    input  logic [3:0]  trim,
    input  logic [7:0]  count,
    input  logic [4:0]  phase,
    input  logic [4:0]  zero_code,
    input  logic [15:0] gain,
    input  logic [4:0]  selftest,
    input  logic        lost,

    output logic        enable,
    output logic [4:0]  n,
    output logic        restart,
    output logic        selftest_start,
    output logic        band_override,
    output logic        trim_override,
    output logic        load_override,
    output logic [3:0]  load_value,
    output logic [3:0]  band_value,
    output logic [3:0]  trim_value,
    output logic        bad_write,
    output logic        lost_flag
);

    localparam logic [3:0] CTRL = 4'h0, STATUS = 4'h1, BAND = 4'h2, TRIM = 4'h3, COUNT = 4'h4,
                           PHASE = 4'h5, ZERO = 4'h6, GAIN = 4'h7, SELFTEST = 4'h8;

    logic [4:0] new_n;
    logic       write;

    assign write = bus_sel && bus_wr;
    assign new_n = bus_wdata[5:1];

    // Accept writes in range, refuse and flag any other
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b0;
            n <= N_RESET;
            restart <= 1'b0;
            selftest_start <= 1'b0;
            band_override <= 1'b0;
            trim_override <= 1'b0;
            load_override <= 1'b0;
            load_value <= '0;
            band_value <= '0;
            trim_value <= 4'd4;
            bad_write <= 1'b0;
            lost_flag <= 1'b0;
        end else begin
            if (lost)
                lost_flag <= 1'b1;
            restart <= 1'b0;
            selftest_start <= 1'b0;
            if (write) begin
                case (bus_addr)
                    CTRL: begin
                        if (new_n < 5'd10 || new_n > 5'd20 || bus_wdata[15] != 1'b0) begin
                            bad_write <= 1'b1;
                        end else begin
                            enable <= bus_wdata[0];
                            n <= new_n;
                            restart <= bus_wdata[6] || (new_n != n);
                            selftest_start <= bus_wdata[7];
                            band_override <= bus_wdata[8];
                            trim_override <= bus_wdata[9];
                            load_override <= bus_wdata[10];
                            load_value <= bus_wdata[14:11];
                        end
                    end
                    STATUS: begin
                        if (bus_wdata[3])
                            bad_write <= 1'b0;
                        if (bus_wdata[8] && !lost)
                            lost_flag <= 1'b0;
                    end
                    BAND: begin
                        if (bus_wdata[15:4] != 12'd0)
                            bad_write <= 1'b1;
                        else
                            band_value <= bus_wdata[3:0];
                    end
                    TRIM: begin
                        if (bus_wdata[15:4] != 12'd0 || bus_wdata[3:0] == 4'd0)
                            bad_write <= 1'b1;
                        else
                            trim_value <= bus_wdata[3:0];
                    end
                    default: bad_write <= 1'b1;
                endcase
            end
        end
    end

    // Read back on the next clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bus_rdata <= '0;
        end else if (bus_sel && !bus_wr) begin
            case (bus_addr)
                CTRL:     bus_rdata <= {1'd0, load_value, load_override, trim_override, band_override,
                                        2'd0, n, enable};
                STATUS:   bus_rdata <= status;
                BAND:     bus_rdata <= {12'd0, band};
                TRIM:     bus_rdata <= {12'd0, trim};
                COUNT:    bus_rdata <= {8'd0, count};
                PHASE:    bus_rdata <= {11'd0, phase};
                ZERO:     bus_rdata <= {11'd0, zero_code};
                GAIN:     bus_rdata <= gain;
                SELFTEST: bus_rdata <= {11'd0, selftest};
                default:  bus_rdata <= '0;
            endcase
        end
    end

endmodule
