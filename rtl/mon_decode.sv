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
    logic        primed;
    logic [31:0] fixed;
    logic [31:0] ends;
    logic [31:0] starts;
    logic        some;
    logic        several;
    logic [4:0]  first;
    logic [4:0]  last;
    logic [4:0]  length;

    // Register the arbiter outputs. The samples have no reset, because the code registers take a zero
    // word in place of the first sample after the reset, as a reset of the samples would give.
    always_ff @(posedge clk)
        sampled <= mon;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            primed <= 1'b0;
        else
            primed <= 1'b1;
    end

    // Remove single bubbles by a majority of three
    always_comb begin
        for (int k = 0; k < 32; k++)
            fixed[k] = (sampled[(k + 31) % 32] & sampled[k]) | (sampled[k] & sampled[(k + 1) % 32])
                     | (sampled[(k + 31) % 32] & sampled[(k + 1) % 32]);
    end

    // Find the end of the run of ones, and its start where there is one run only
    always_comb begin
        some = 1'b0;
        several = 1'b0;
        first = '0;
        last = '0;
        for (int k = 0; k < 32; k++) begin
            ends[k] = fixed[k] & ~fixed[(k + 1) % 32];
            starts[k] = fixed[k] & ~fixed[(k + 31) % 32];
            several = several | (some & ends[k]);
            some = some | ends[k];
            first = first | (starts[k] ? k[4:0] : 5'd0);
            if (ends[k])
                last = k[4:0];
        end
    end

    assign length = last - first + 5'd1;

    // Register the code, valid for one run of 12 to 20 ones
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            raw <= '0;
            valid <= 1'b0;
        end else begin
            raw <= primed ? last : '0;
            valid <= primed && some && !several && (length >= 5'd12) && (length <= 5'd20);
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
