// Band code to thermometer capacitor enables
module band_decode (
    input  logic [3:0]  band,
    output logic [15:1] band_en
);

    // Connect every element above the band
    always_comb begin
        for (int i = 1; i <= 15; i++)
            band_en[i] = (i > band);
    end

endmodule
