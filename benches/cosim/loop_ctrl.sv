// Bench-side shell that resets pll_ctrl and loads its registers for the transistor loop deck.
`timescale 1ps / 1ps

module loop_ctrl #(
    parameter int CHANNEL = 15,
    parameter int BAND    = 8,
    parameter int PW      = 8,
    parameter int FLD_M   = 8
) (
    input  logic ref_d,
    input  logic wide,
    input  logic lead,
    input  logic vt_high,
    input  logic vt_low,
    output logic band0,
    output logic band1,
    output logic band2,
    output logic band3,
    output logic pw0,
    output logic pw1,
    output logic pw2,
    output logic pw3,
    output logic win0,
    output logic win1,
    output logic win2,
    output logic win3,
    output logic p0,
    output logic p1,
    output logic p2,
    output logic s,
    output logic sync,
    output logic fll_en,
    output logic ss_en,
    output logic dz_en,
    output logic vt_hold,
    output logic pd
);

    // SETTINGS
    // Plusargs are read in lower case because ngspice folds the case of sim_args.
    int   channel_code;
    int   band_code;
    int   pw_code;
    int   fld_m_code;
    logic pw_given;

    initial begin
        if (!$value$plusargs("channel=%d", channel_code)) channel_code = CHANNEL;
        if (!$value$plusargs("band=%d", band_code))       band_code    = BAND;
        if (!$value$plusargs("fld_m=%d", fld_m_code))     fld_m_code   = FLD_M;
        pw_given = $value$plusargs("pw=%d", pw_code);
        if (!pw_given) pw_code = PW;
    end

    // RESET AND REGISTER LOAD
    // The co-simulation passes on output changes only, and Icarus raises no event for a
    // value set at time zero, so reset is asserted 1 ps later.
    logic       start      = 1'b0;
    logic       released   = 1'b0;
    logic       loaded     = 1'b0;
    logic       pw_write   = 1'b0;
    logic [3:0] edge_count = 4'd0;
    logic [4:0] addr       = 5'h00;
    logic [7:0] wdata      = 8'h00;
    logic       we         = 1'b0;
    logic [7:0] rdata;
    logic       rst_n;

    initial begin
        #1 start = 1'b1;
        addr = 5'h10 | 5'(band_code & 15);
        #1999 released = 1'b1;
    end

    assign rst_n = !start || released;

    // Reset is released at 2 ns, before the first REF edge, so the synchroniser is through
    // by edge 1 and the first write is sampled on edge 2. Edge 0 reads the PW table entry of
    // the band, which is still at its reset value, and the PW override is skipped when it
    // already holds the code asked for. The band goes first because vco_tune settles slowest
    // after a band step, and START = 0 next, which ends VT_HOLD. CHANNEL goes last because its
    // write restarts the dividers and the FLD in the override band. SYNC stays high from reset
    // to the cycle after that write.
    logic [7:0] fld_m_data;
    logic [7:0] band_data;
    logic [7:0] pw_data;
    logic [7:0] channel_data;

    assign fld_m_data   = 8'(fld_m_code);
    assign band_data    = 8'h80 | 8'(band_code & 15);
    assign pw_data      = 8'h80 | 8'(pw_code & 15);
    assign channel_data = 8'(channel_code);

    always_ff @(posedge ref_d) begin
        if (edge_count != 4'd15) edge_count <= edge_count + 4'd1;
        we <= 1'b0;
        if (edge_count == 4'd0) pw_write <= pw_given && rdata[3:0] != 4'(pw_code & 15);
        else if (!loaded) begin
            we <= 1'b1;
            case (edge_count)
                4'd1: begin addr <= 5'h02; wdata <= band_data; end
                4'd2: begin
                    if (pw_write) begin addr <= 5'h03; wdata <= pw_data; end
                    else          begin addr <= 5'h0b; wdata <= 8'h00;   end
                end
                4'd3: begin
                    if (pw_write) begin addr <= 5'h0b; wdata <= 8'h00;      end
                    else          begin addr <= 5'h06; wdata <= fld_m_data; end
                end
                4'd4: begin
                    if (pw_write) begin addr <= 5'h06; wdata <= fld_m_data;   end
                    else          begin addr <= 5'h01; wdata <= channel_data; end
                    loaded <= !pw_write;
                end
                default: begin addr <= 5'h01; wdata <= channel_data; loaded <= 1'b1; end
            endcase
        end
    end

    // CONTROLLER
    logic [3:0] band;
    logic [3:0] pw;
    logic [3:0] win;
    logic [2:0] p;

    pll_ctrl ctrl (
        .ref_d   (ref_d),
        .rst_n   (rst_n),
        .addr    (addr),
        .wdata   (wdata),
        .we      (we),
        .rdata   (rdata),
        .wide    (wide),
        .lead    (lead),
        .vt_high (vt_high),
        .vt_low  (vt_low),
        .band    (band),
        .pw      (pw),
        .win     (win),
        .p       (p),
        .s       (s),
        .sync    (sync),
        .fll_en  (fll_en),
        .ss_en   (ss_en),
        .dz_en   (dz_en),
        .vt_hold (vt_hold),
        .pd      (pd)
    );

    // SCALAR OUTPUTS
    assign {band3, band2, band1, band0} = band;
    assign {pw3, pw2, pw1, pw0}         = pw;
    assign {win3, win2, win1, win0}     = win;
    assign {p2, p1, p0}                 = p;

endmodule
