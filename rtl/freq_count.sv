// Divided-clock edge counter
module freq_count #(
    parameter int WINDOW = 64
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       div_clk,
    input  logic       clear,
    input  logic       start,
    output logic       busy,
    output logic       done,
    output logic [7:0] count
);

    logic [1:0] div_reset;
    logic       div_rst_n;
    logic [7:0] div_binary;
    logic [7:0] div_gray;
    logic [7:0] sync_first;
    logic [7:0] sync_second;
    logic [7:0] synced;
    logic [7:0] base;
    logic [6:0] timer;

    // Release the divided-clock domain's reset on its own clock
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n)
            div_reset <= '0;
        else
            div_reset <= {div_reset[0], 1'b1};
    end

    assign div_rst_n = div_reset[1];

    // Count divided edges in Gray code
    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            div_binary <= '0;
            div_gray <= '0;
        end else begin
            div_binary <= div_binary + 8'd1;
            div_gray <= (div_binary + 8'd1) ^ ((div_binary + 8'd1) >> 1);
        end
    end

    // Synchronise the Gray count to ref_clk; one bit changes at a time, so a count needs no handshake
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first <= '0;
            sync_second <= '0;
        end else begin
            sync_first <= div_gray;
            sync_second <= sync_first;
        end
    end

    // Convert back to binary
    always_comb begin
        for (int i = 0; i < 8; i++)
            synced[i] = ^(sync_second >> i);
    end

    // Take the difference over one window
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0;
            done <= 1'b0;
            count <= '0;
        end else begin
            done <= 1'b0;
            if (clear) begin
                busy <= 1'b0;
            end else if (!busy && start) begin
                busy <= 1'b1;
            end else if (busy && timer == 7'(WINDOW)) begin
                busy <= 1'b0;
                done <= 1'b1;
                count <= synced - base;
            end
        end
    end

    // Take the start value and time the window; a window writes both before it reads them
    always_ff @(posedge ref_clk) begin
        if (!busy && start) begin
            base <= synced;
            timer <= 7'd1;
        end else if (busy) begin
            timer <= timer + 7'd1;
        end
    end

endmodule
