// Monitor phase-bus load
module mon_load (
    input  logic [4:0] n,
    input  logic [3:0] band,
    output logic [2:0] load
);

    // Rank the corner by 2 band + 10 - N, low where a fast corner reaches N in a low band
    logic signed [6:0] index;
    assign index = $signed({2'b00, band, 1'b0}) + 7'sd10 - $signed({2'b00, n});

    // Look up the load, more capacitance at lower index. Setting 0 is kept to the index window of the
    // slow corner at 125 C from N = 17 up. Below N = 17 the bare bus edge is too short there, and above
    // the window the ring is slow and the phase buffers fast, as at -40 C, so setting 1 is kept. Band 15
    // at N = 20 takes setting 0 too, because a hot slow die lands there with the ring's wire load doubled,
    // and with setting 1 its bus edge outlasts the half-period zero pulse.
    always_comb begin
        if ((n >= 5'd17 && index >= 7'sd17 && index <= 7'sd18) || (n == 5'd20 && band == 4'd15))
            load = 3'd0;
        else if (index >= 7'sd12)
            load = 3'd1;
        else if (index >= 7'sd9)
            load = 3'd2;
        else if (index >= 7'sd7)
            load = 3'd3;
        else if (index >= 7'sd3)
            load = 3'd4;
        else if (index >= 7'sd2)
            load = 3'd6;
        else
            load = 3'd7;
    end

endmodule
