// Monitor thermometer decoder
module mon_decode (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:0] mon,
    input  logic        zero_store,
    output logic [4:0]  raw,
    output logic [4:0]  reading,
    output logic [4:0]  zero_code,
    output logic        valid
);

    logic [31:0] sampled;
    logic [31:0] fixed;
    logic [31:0] ends;
    logic [5:0]  ones;
    logic [5:0]  end_count;
    logic [4:0]  last;

    // Register the arbiter outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sampled <= '0;
        else
            sampled <= mon;
    end

    // Remove single bubbles by a majority of three
    always_comb begin
        for (int k = 0; k < 32; k++)
            fixed[k] = (sampled[(k + 31) % 32] & sampled[k]) | (sampled[k] & sampled[(k + 1) % 32])
                     | (sampled[(k + 31) % 32] & sampled[(k + 1) % 32]);
    end

    // Find the end of the run of ones
    always_comb begin
        ones = '0;
        end_count = '0;
        last = '0;
        for (int k = 0; k < 32; k++) begin
            ends[k] = fixed[k] & ~fixed[(k + 1) % 32];
            ones = ones + {5'd0, fixed[k]};
            end_count = end_count + {5'd0, ends[k]};
            if (ends[k])
                last = k[4:0];
        end
    end

    // Register the code, valid for one run of 12 to 20 ones
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            raw <= '0;
            valid <= 1'b0;
        end else begin
            raw <= last;
            valid <= (end_count == 6'd1) && (ones >= 6'd12) && (ones <= 6'd20);
        end
    end

    // Store the zero-mode code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            zero_code <= '0;
        else if (zero_store)
            zero_code <= raw;
    end

    assign reading = raw - zero_code;

endmodule
