// Monitor phase-bus load
module mon_load (
    input  logic [4:0] n,
    input  logic [3:0] band,
    output logic [1:0] load
);

    // Choose the load from N alone for now; band is kept as an input for a later table
    always_comb begin
        if (n >= 5'd18)
            load = 2'd0;
        else if (n >= 5'd15)
            load = 2'd1;
        else if (n >= 5'd12)
            load = 2'd2;
        else
            load = 2'd3;
    end

    logic unused_band;
    assign unused_band = ^band;

endmodule
