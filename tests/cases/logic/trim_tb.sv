// Trim codes over the count difference

module trim_tb;

    parameter int FIRST = -4;
    parameter int LAST = 400;

    logic signed [12:0] difference;
    logic [2:0]         fref_code;
    logic               valid;
    logic [1:0]         rs;
    logic [4:0]         icp;

    trim dut (.difference(difference), .fref_code(fref_code), .valid(valid), .rs(rs), .icp(icp));

    // every reference code and difference
    initial begin
        for (int code = 0; code < 8; code++)
            for (int step = FIRST; step <= LAST; step++) begin
                fref_code = 3'(code);
                difference = 13'(step);
                #1 $display("trim %0d %0d %0d %0d %0d", code, step, valid, rs, icp);
            end
        $display("DONE");
        $finish;
    end

endmodule
