// Control and status registers

module pll_regs (
    input  logic       clock,
    input  logic       rst_n,

    // host bus
    input  logic       reg_wr,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    // sequencer
    input  logic       calibrating,
    input  logic       band_write,
    input  logic [3:0] band_found,
    input  logic       trim_write,
    input  logic [4:0] icp_found,
    input  logic [1:0] rs_found,
    input  logic       lock,
    input  logic       lol,
    input  logic       cal_done,
    input  logic       cal_fail,
    input  logic       ref_lost_set,
    input  logic       acq_fail_set,

    // fields
    output logic       enable,
    output logic       standby,
    output logic       cal_start,
    output logic       manual,
    output logic       gate,
    output logic [2:0] fref_code,
    output logic [3:0] band,
    output logic [4:0] icp,
    output logic [1:0] rs,
    output logic       code_write
);

    localparam logic [3:0] CTRL = 4'd0;
    localparam logic [3:0] BAND = 4'd1;
    localparam logic [3:0] ICP = 4'd2;
    localparam logic [3:0] RSEL = 4'd3;
    localparam logic [3:0] STATUS = 4'd4;

    logic       ref_lost;
    logic       wr_refused;
    logic       acq_fail;
    logic       refused;
    logic       staged;
    logic [3:0] staged_address;
    logic [4:0] staged_data;
    logic       code_address;
    logic       write_enable;
    logic       write_standby;
    logic       write_cal_start;
    logic       write_manual;
    logic [2:0] write_fref_code;

    assign code_address = reg_addr == BAND || reg_addr == ICP || reg_addr == RSEL;
    assign write_enable = reg_wdata[0];
    assign write_standby = reg_wdata[1];
    assign write_cal_start = reg_wdata[2];
    assign write_manual = reg_wdata[3];
    assign write_fref_code = reg_wdata[7:5];

    // An accepted code write takes effect one cycle late, so the lock flag falls before the code moves.
    assign code_write = reg_wr && code_address && !refused;

    // writes that conflict with the running state
    always_comb begin
        refused = 1'b0;
        if (reg_wr && code_address)
            refused = !manual || calibrating;
        else if (reg_wr && reg_addr == CTRL) begin
            if (write_cal_start && (standby || write_standby || !write_enable))
                refused = 1'b1;
            if (calibrating && (write_standby || write_manual != manual || write_fref_code != fref_code))
                refused = 1'b1;
        end
    end

    always_ff @(posedge clock or negedge rst_n)
        if (!rst_n) begin
            enable         <= 1'b0;
            standby        <= 1'b0;
            cal_start      <= 1'b0;
            manual         <= 1'b0;
            gate           <= 1'b0;
            fref_code      <= 3'd0;
            band           <= 4'd8;
            icp            <= 5'd16;
            rs             <= 2'd1;
            ref_lost       <= 1'b0;
            wr_refused     <= 1'b0;
            acq_fail       <= 1'b0;
            staged         <= 1'b0;
            staged_address <= BAND;
            staged_data    <= 5'd0;
        end else begin
            cal_start <= 1'b0;
            staged    <= code_write;
            if (code_write) begin
                staged_address <= reg_addr;
                staged_data    <= reg_wdata[4:0];
            end

            // host writes
            if (reg_wr && refused) begin
                wr_refused <= 1'b1;
            end else if (reg_wr) begin
                case (reg_addr)
                    CTRL: begin
                        enable    <= reg_wdata[0];
                        standby   <= reg_wdata[1];
                        cal_start <= reg_wdata[2];
                        manual    <= reg_wdata[3];
                        gate      <= reg_wdata[4];
                        fref_code <= reg_wdata[7:5];
                    end
                    STATUS: begin
                        if (reg_wdata[4]) ref_lost <= 1'b0;
                        if (reg_wdata[5]) wr_refused <= 1'b0;
                        if (reg_wdata[6]) acq_fail <= 1'b0;
                    end
                    default: ;
                endcase
            end

            // staged code writes
            if (staged)
                case (staged_address)
                    BAND:    band <= staged_data[3:0];
                    ICP:     icp <= staged_data;
                    RSEL:    rs <= staged_data[1:0];
                    default: ;
                endcase

            // calibration results
            if (band_write)
                band <= band_found;
            if (trim_write) begin
                icp <= icp_found;
                rs  <= rs_found;
            end
            if (ref_lost_set)
                ref_lost <= 1'b1;
            if (acq_fail_set)
                acq_fail <= 1'b1;
        end

    // read back
    always_comb
        case (reg_addr)
            CTRL:    reg_rdata = {fref_code, gate, manual, 1'b0, standby, enable};
            BAND:    reg_rdata = {4'd0, band};
            ICP:     reg_rdata = {3'd0, icp};
            RSEL:    reg_rdata = {6'd0, rs};
            STATUS:  reg_rdata = {1'b0, acq_fail, wr_refused, ref_lost, cal_fail, cal_done, lol, lock};
            default: reg_rdata = 8'd0;
        endcase

endmodule
