// Control logic of the sub-sampling PLL, clocked by the reference.
module pll_ctrl (
    input  logic       ref_d,
    input  logic       rst_n,
    input  logic [4:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    input  logic       wide,
    input  logic       lead,
    input  logic       vt_high,
    input  logic       vt_low,
    output logic [3:0] band,
    output logic [3:0] pw,
    output logic [3:0] win,
    output logic [2:0] p,
    output logic       s,
    output logic       sync,
    output logic       fll_en,
    output logic       ss_en,
    output logic       dz_en,
    output logic       vt_hold,
    output logic       pd
);

    // REGISTER MAP
    localparam logic [4:0] ADDR_CTRL      = 5'h00;
    localparam logic [4:0] ADDR_CHANNEL   = 5'h01;
    localparam logic [4:0] ADDR_BAND_OVR  = 5'h02;
    localparam logic [4:0] ADDR_PW_OVR    = 5'h03;
    localparam logic [4:0] ADDR_WIN_L     = 5'h04;
    localparam logic [4:0] ADDR_WIN_U     = 5'h05;
    localparam logic [4:0] ADDR_FLD_M     = 5'h06;
    localparam logic [4:0] ADDR_FLD_K     = 5'h07;
    localparam logic [4:0] ADDR_STATUS    = 5'h08;
    localparam logic [4:0] ADDR_BAND      = 5'h09;
    localparam logic [4:0] ADDR_LOL_COUNT = 5'h0a;

    localparam logic [1:0] MODE_NORMAL   = 2'd0;

    localparam logic [1:0] STATE_IDLE    = 2'd0;
    localparam logic [1:0] STATE_ACQUIRE = 2'd2;
    localparam logic [1:0] STATE_TRACK   = 2'd3;

    // RESET SYNCHRONISER
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge ref_d or negedge rst_n) begin
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // MONITOR SYNCHRONISER
    // VT_HIGH and VT_LOW come from free-running comparators, unlike WIDE and LEAD.
    logic [1:0] vt_high_pipe;
    logic [1:0] vt_low_pipe;

    always_ff @(posedge ref_d or negedge reset_n) begin
        if (!reset_n) begin
            vt_high_pipe <= 2'b00;
            vt_low_pipe  <= 2'b00;
        end else begin
            vt_high_pipe <= {vt_high_pipe[0], vt_high};
            vt_low_pipe  <= {vt_low_pipe[0], vt_low};
        end
    end

    // REGISTER FILE
    logic [1:0] mode;
    logic [2:0] channel;        // k - 8
    logic [7:0] band_ovr;       // bit 7 enables the override
    logic [7:0] pw_ovr;         // bit 7 enables the override
    logic [3:0] win_l;
    logic [3:0] win_u;
    logic [7:0] fld_m;
    logic [7:0] fld_k;
    logic [3:0] pw_table [16];
    logic       restart;

    assign restart = we && ((addr == ADDR_CTRL && wdata[7]) || addr == ADDR_CHANNEL);

    always_ff @(posedge ref_d or negedge reset_n) begin
        if (!reset_n) begin
            mode     <= MODE_NORMAL;
            channel  <= 3'd0;
            band_ovr <= 8'h00;
            pw_ovr   <= 8'h00;
            win_l    <= 4'd4;
            win_u    <= 4'd10;
            fld_m    <= 8'd64;
            fld_k    <= 8'd8;
            for (int i = 0; i < 16; i++) pw_table[i] <= 4'd8;
        end else if (we) begin
            if (addr[4]) pw_table[addr[3:0]] <= wdata[3:0];
            else begin
                case (addr)
                    ADDR_CTRL:     mode     <= wdata[1:0];
                    ADDR_CHANNEL:  channel  <= wdata[2:0];
                    ADDR_BAND_OVR: band_ovr <= {wdata[7], 3'b000, wdata[3:0]};
                    ADDR_PW_OVR:   pw_ovr   <= {wdata[7], 3'b000, wdata[3:0]};
                    ADDR_WIN_L:    win_l    <= wdata[3:0];
                    ADDR_WIN_U:    win_u    <= wdata[3:0];
                    ADDR_FLD_M:    fld_m    <= wdata;
                    ADDR_FLD_K:    fld_k    <= wdata;
                    default: ;
                endcase
            end
        end
    end

    // RESTART
    // SYNC is held high through reset, so the dividers and the PFD start together.
    always_ff @(posedge ref_d or negedge reset_n) begin
        if (!reset_n) sync <= 1'b1;
        else          sync <= restart;
    end

    // BAND SEARCH
    logic [3:0] search_band;
    logic       search_fail;

    assign search_band = 4'd8;
    assign search_fail = 1'b0;
    assign vt_hold     = 1'b0;

    // FREQUENCY-LOCK DETECTOR
    logic fld_fll_en;
    logic power_down;
    logic normal;

    assign power_down = mode[1];
    assign normal     = (mode == MODE_NORMAL);

    pll_fld fld (
        .clk         (ref_d),
        .rst_n       (reset_n),
        .clear       (restart || sync || !normal),
        .wide        (wide),
        .win_low     (win_l),
        .win_high    (win_u),
        .quiet_limit (fld_m),
        .wide_limit  (fld_k),
        .fll_en      (fld_fll_en),
        .win         (win)
    );

    // LOSS OF LOCK
    logic       lol_flag;
    logic [7:0] lol_count;

    assign lol_flag  = 1'b0;
    assign lol_count = 8'd0;

    // MODE OUTPUTS
    assign fll_en = fld_fll_en && !power_down;
    assign ss_en  = normal;
    assign dz_en  = normal;
    assign pd     = power_down;

    // DIVIDER AND ANALOG CODES
    assign p    = {1'b1, channel[2:1]};
    assign s    = channel[0];
    assign band = band_ovr[7] ? band_ovr[3:0] : search_band;
    assign pw   = pw_ovr[7] ? pw_ovr[3:0] : pw_table[band];

    // STATUS
    logic [1:0] state;
    logic [7:0] status;

    always_comb begin
        if (power_down)  state = STATE_IDLE;
        else if (fll_en) state = STATE_ACQUIRE;
        else             state = STATE_TRACK;
    end

    assign status = {state, vt_low_pipe[1], vt_high_pipe[1], lol_flag, search_fail, fll_en,
                     normal && !fll_en};

    // READ BACK
    logic       table_hit;
    logic [3:0] table_data;

    assign table_hit  = addr[4];
    assign table_data = pw_table[addr[3:0]];

    always_comb begin
        rdata = 8'h00;
        if (table_hit) rdata = {4'h0, table_data};
        else begin
            case (addr)
                ADDR_CTRL:      rdata = {6'b000000, mode};
                ADDR_CHANNEL:   rdata = {5'b00001, channel};
                ADDR_BAND_OVR:  rdata = band_ovr;
                ADDR_PW_OVR:    rdata = pw_ovr;
                ADDR_WIN_L:     rdata = {4'h0, win_l};
                ADDR_WIN_U:     rdata = {4'h0, win_u};
                ADDR_FLD_M:     rdata = fld_m;
                ADDR_FLD_K:     rdata = fld_k;
                ADDR_STATUS:    rdata = status;
                ADDR_BAND:      rdata = {4'h0, band};
                ADDR_LOL_COUNT: rdata = lol_count;
                default:        rdata = 8'h00;
            endcase
        end
    end

endmodule
