// Monitor phase-bus load
module mon_load (
    input  logic [4:0] n,
    input  logic [3:0] band,
    output logic [3:0] load
);

    logic [63:0] row;

    // Look up the load in steps of 1.85 fF, one row for each N and one hex digit for each band, band 15
    // leftmost. A band low for its N marks a fast corner, which needs more load. The digits were chosen
    // for the corners and temperatures that the band search brings to each band and N.
    always_comb begin
        case (n)
            5'd10:   row = 64'h2222_2222_3286_88CE;
            5'd11:   row = 64'h2222_2222_2456_68ED;
            5'd12:   row = 64'h2222_2222_5565_8CEB;
            5'd13:   row = 64'h2222_2225_5458_8CBA;
            5'd14:   row = 64'h2222_1144_4488_BA9E;
            5'd15:   row = 64'h2222_1234_4688_88EE;
            5'd16:   row = 64'h2221_2334_6888_7EEE;
            5'd17:   row = 64'h2213_2334_6887_EEEE;
            5'd18:   row = 64'h2202_3246_876E_EEEE;
            5'd19:   row = 64'h2022_2446_66EE_EEEE;
            default: row = 64'h0222_2466_5CEE_EEEE;
        endcase
        load = row[{band, 2'b00} +: 4];
    end

endmodule
