// Band thermometer

module band_decode (
    input  logic [3:0]  band,
    output logic [15:1] keep
);

    // unit k stays in while the band is below k
    always_comb begin
        for (int unit = 1; unit <= 15; unit++)
            keep[unit] = band < 4'(unit);
    end

endmodule
