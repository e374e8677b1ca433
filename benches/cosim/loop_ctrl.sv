// Bench-side shell that resets pll_ctrl and loads its registers for the transistor loop deck.
`timescale 1ps / 1ps

module loop_ctrl #(
    parameter int CHANNEL = 15,
    parameter int BAND    = 8,
    parameter int PW      = 8,
    parameter int FLD_M   = 16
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
    int channel_code;
    int band_code;
    int pw_code;
    int fld_m_code;

    initial begin
        if (!$value$plusargs("channel=%d", channel_code)) channel_code = CHANNEL;
        if (!$value$plusargs("band=%d", band_code))       band_code    = BAND;
        if (!$value$plusargs("pw=%d", pw_code))           pw_code      = PW;
        if (!$value$plusargs("fld_m=%d", fld_m_code))     fld_m_code   = FLD_M;
    end

    // RESET AND REGISTER LOAD
    // The co-simulation passes on output changes only, and Icarus raises no event for a
    // value set at time zero. Reset and the SYNC hold are therefore asserted 1 ps later.
    logic       start      = 1'b0;
    logic       released   = 1'b0;
    logic       loaded     = 1'b0;
    logic [3:0] edge_count = 4'd0;
    logic [4:0] addr       = 5'h00;
    logic [7:0] wdata      = 8'h00;
    logic       we         = 1'b0;
    logic       rst_n;
    logic       loading;

    initial begin
        #1 start = 1'b1;
        #1999 released = 1'b1;
    end

    assign rst_n   = !start || released;
    assign loading = start && !loaded;

    // Reset is released at 2 ns, before the first REF edge, so the synchroniser is through
    // by edge 1 and the first write is sampled on edge 2. CHANNEL goes last because its
    // write restarts the dividers and the FLD, and SYNC stays high from reset to that
    // restart. The PW override is skipped at code 8, the reset value, to end SYNC at 55 ns.
    logic pw_write;

    assign pw_write = (pw_code != 8);

    always_ff @(posedge ref_d) begin
        if (edge_count != 4'd15) edge_count <= edge_count + 4'd1;
        we <= 1'b0;
        case (edge_count)
            4'd1: begin addr <= 5'h06; wdata <= 8'(fld_m_code);              we <= 1'b1; end
            4'd2: begin addr <= 5'h02; wdata <= 8'h80 | 8'(band_code & 15); we <= 1'b1; end
            4'd3: begin
                if (pw_write) begin addr <= 5'h03; wdata <= 8'h80 | 8'(pw_code & 15); end
                else          begin addr <= 5'h01; wdata <= 8'(channel_code);          end
                we <= 1'b1;
            end
            4'd4: if (pw_write) begin addr <= 5'h01; wdata <= 8'(channel_code); we <= 1'b1; end
            4'd5: if (!pw_write) loaded <= 1'b1;
            4'd6: loaded <= 1'b1;
            default: ;
        endcase
    end

    // CONTROLLER
    logic [7:0] rdata;
    logic [3:0] band;
    logic [3:0] pw;
    logic [3:0] win;
    logic [2:0] p;
    logic       ctrl_sync;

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
        .sync    (ctrl_sync),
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
    assign sync                         = ctrl_sync || loading;

endmodule
