// Register block on APB3 with 8-bit data
//
// Control, divider ratio and band cap are written here, the live codes and status are
// read back, and the written icp drives the tile, as do band, trk and trims in manual
// mode. The sticky status bits are cleared by writing 1 to them, and a refused write (an
// odd or out-of-range NDIV, an unknown or read-only address) answers with PSLVERR.
module regs #(
    parameter logic [7:0] ID = 8'hD7
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,
    output logic       pslverr,
    // control
    output logic       run,
    output logic       relock,
    output logic       calibrate,
    output logic       tracking,
    output logic       manual,
    output logic [1:0] msel,
    output logic       ndiv_written,
    output logic [4:0] bandmax,
    output logic [4:0] set_band,
    output logic [4:0] set_icp,
    output logic [5:0] set_trk,
    output logic [3:0] set_dtrimi,
    output logic [3:0] set_dtrimq,
    output logic [3:0] set_strimq,
    // live values and events
    input  logic [4:0] band,
    input  logic [4:0] icp,
    input  logic [5:0] trk,
    input  logic [3:0] dtrimi,
    input  logic [3:0] dtrimq,
    input  logic [3:0] strimq,
    input  logic       lock,
    input  logic       lol_event,
    input  logic       band_done,
    input  logic       band_fail,
    input  logic       cal_done,
    input  logic       cal_refused,
    input  logic       jump_event,
    input  logic       rail_event
);
    localparam logic [3:0] A_CTRL = 4'h0, A_NDIV = 4'h1, A_BAND = 4'h2, A_ICP = 4'h3,
                           A_TRK = 4'h4, A_TRIM_DI = 4'h5, A_TRIM_DQ = 4'h6, A_TRIM_SQ = 4'h7,
                           A_STATUS = 4'h8, A_JUMPS = 4'h9, A_BANDMAX = 4'hA, A_ID = 4'hB;

    logic [4:0] ctrl;
    logic [4:0] ndiv;
    logic lol, mode_jump, track_rail;
    logic [7:0] jumps;
    logic write, read, refused;
    logic ndiv_ok;

    assign write   = psel && penable && pwrite;
    assign read    = psel && !pwrite;
    assign ndiv_ok = (pwdata == 8'd12) || (pwdata == 8'd14) || (pwdata == 8'd16) || (pwdata == 8'd18);

    always_comb
        case (paddr)
            A_CTRL, A_BAND, A_ICP, A_TRK, A_TRIM_DI, A_TRIM_DQ, A_TRIM_SQ, A_STATUS, A_BANDMAX:
                     refused = 1'b0;
            A_NDIV:  refused = pwrite && !ndiv_ok;
            A_JUMPS, A_ID:
                     refused = pwrite;
            default: refused = 1'b1;
        endcase

    assign pready  = 1'b1;
    assign pslverr = psel && penable && refused;

    assign {manual, tracking, calibrate, relock, run} = ctrl;
    assign msel = 2'(ndiv[4:1] - 4'd6);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            ctrl         <= 5'b01111;
            ndiv         <= 5'd18;
            ndiv_written <= 1'b0;
            bandmax      <= 5'd31;
            set_band     <= '0;
            set_icp      <= 5'd16;
            set_trk      <= 6'd32;
            set_dtrimi   <= 4'd8;
            set_dtrimq   <= 4'd8;
            set_strimq   <= 4'd8;
            lol          <= 1'b0;
            mode_jump    <= 1'b0;
            track_rail   <= 1'b0;
            jumps        <= '0;
        end else begin
            ndiv_written <= 1'b0;

            if (lol_event)  lol        <= 1'b1;
            if (jump_event) mode_jump  <= 1'b1;
            if (rail_event) track_rail <= 1'b1;
            if (jump_event && jumps != 8'hFF) jumps <= jumps + 8'd1;

            if (write && !refused)
                case (paddr)
                    A_CTRL:    ctrl       <= pwdata[4:0];
                    A_NDIV: begin
                        ndiv         <= pwdata[4:0];
                        ndiv_written <= 1'b1;
                    end
                    A_BAND:    set_band   <= pwdata[4:0];
                    A_ICP:     set_icp    <= pwdata[4:0];
                    A_TRK:     set_trk    <= pwdata[5:0];
                    A_TRIM_DI: set_dtrimi <= pwdata[3:0];
                    A_TRIM_DQ: set_dtrimq <= pwdata[3:0];
                    A_TRIM_SQ: set_strimq <= pwdata[3:0];
                    A_STATUS: begin
                        // events of this cycle win over the clear
                        if (pwdata[1] && !lol_event)  lol        <= 1'b0;
                        if (pwdata[6] && !jump_event) mode_jump  <= 1'b0;
                        if (pwdata[7] && !rail_event) track_rail <= 1'b0;
                    end
                    A_BANDMAX: bandmax    <= pwdata[4:0];
                    default: ;
                endcase
        end

    always_comb begin
        prdata = '0;
        if (read)
            case (paddr)
                A_CTRL:    prdata = {3'b0, ctrl};
                A_NDIV:    prdata = {3'b0, ndiv};
                A_BAND:    prdata = {3'b0, band};
                A_ICP:     prdata = {3'b0, icp};
                A_TRK:     prdata = {2'b0, trk};
                A_TRIM_DI: prdata = {4'b0, dtrimi};
                A_TRIM_DQ: prdata = {4'b0, dtrimq};
                A_TRIM_SQ: prdata = {4'b0, strimq};
                A_STATUS:  prdata = {track_rail, mode_jump, cal_refused, cal_done,
                                     band_fail, band_done, lol, lock};
                A_JUMPS:   prdata = jumps;
                A_BANDMAX: prdata = {3'b0, bandmax};
                A_ID:      prdata = ID;
                default:   prdata = '0;
            endcase
    end
endmodule
