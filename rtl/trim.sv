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

    trim_codes_t entry;

    // The table reads only the low bits of D, so a negative or wider D must clear valid here.
    assign entry = nearest_codes(fref_code, difference[INDEX_BITS-1:0]);
    assign valid = entry.valid && difference[DIFFERENCE_BITS-1:INDEX_BITS] == '0;

    // hold the nominal codes while nothing fits
    assign rs  = valid ? entry.rs : NOMINAL_R_CODE;
    assign icp = valid ? entry.icp : 5'(PUMP_CODE_MIN);

endmodule
