// Pump and resistor trim

module trim
    import trim_table::*;
(
    input  logic signed [DIFFERENCE_BITS-1:0] difference,
    input  logic [2:0]                        fref_code,
    output logic                              valid,
    output logic [1:0]                        rs,
    output logic [4:0]                        icp
);

    logic signed [DIFFERENCE_BITS:0] wide;
    logic [1:0] candidate;
    logic [4:0] code;

    // Go from the least preferred resistor code to the nominal one, so the nearest that fits wins.
    assign wide = {difference[DIFFERENCE_BITS-1], difference};

    always_comb begin
        valid = 1'b0;
        rs    = resistor_choice(0);
        icp   = 5'(PUMP_CODE_MIN);
        for (int rank = 3; rank >= 0; rank--) begin
            candidate = resistor_choice(rank);

            // one step up for every level that D stays below
            code = 5'(PUMP_CODE_MIN);
            for (int level = 1; level < LEVELS - 1; level++)
                if (wide < $signed({1'b0, threshold(fref_code, candidate, level)}))
                    code = code + 1'b1;
            if (wide >= $signed({1'b0, threshold(fref_code, candidate, LEVELS - 1)})
                && wide < $signed({1'b0, threshold(fref_code, candidate, 0)})) begin
                valid = 1'b1;
                rs    = candidate;
                icp   = code;
            end
        end
    end

endmodule
