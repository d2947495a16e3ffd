// Monitor phase-bus load
module mon_load (
    input  logic [4:0] n,
    input  logic [3:0] band,
    output logic [2:0] load
);

    // Rank the corner by 2 band + 10 - N, low where a fast corner reaches N in a low band
    logic signed [6:0] index;
    assign index = $signed({2'b00, band, 1'b0}) + 7'sd10 - $signed({2'b00, n});

    // Look up the load, more capacitance at lower index. Setting 0 also needs band 14 or above and
    // an index of at most 21, because below band 14 the index reaches 20 only at ss at 4.0 GHz or
    // less, and above 21 only with the slow ring and fast phase buffers of -40 C.
    always_comb begin
        if (index >= 7'sd20 && index <= 7'sd21 && band >= 4'd14)
            load = 3'd0;
        else if (index >= 7'sd14)
            load = 3'd1;
        else if (index >= 7'sd11)
            load = 3'd2;
        else if (index >= 7'sd8)
            load = 3'd3;
        else if (index >= 7'sd5)
            load = 3'd4;
        else if (index >= 7'sd4)
            load = 3'd5;
        else if (index >= 7'sd2)
            load = 3'd6;
        else
            load = 3'd7;
    end

endmodule
