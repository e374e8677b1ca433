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

    // RESET VALUES
    localparam logic [3:0] WIN_L = 4'd7;    // εL code, pfd_chain bench at commit b4938bd
    localparam logic [3:0] WIN_U = 4'd11;   // εU code, pfd_chain bench at commit b4938bd
    // The capture rule at k = 15 and slow asks FLD_M of at least 126 (`python3 -m model.loop` on
    // the model bench sets of the extracted ring at 4096501). 160 covers the step of the window fit.
    localparam logic [7:0] FLD_M = 8'd160;
    localparam logic [3:0] FLD_K = 4'd8;
    localparam logic [7:0] START = 8'd100;  // 1 µs for the bias and ring to start

    // One code a band from `python3 -m model.loop` on the model bench sets of the extracted ring
    // at commit 4096501. Listed from band 0, so band 0 is the top nibble.
    localparam logic [63:0] PW_TABLE = {4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd4, 4'd4,
                                        4'd4, 4'd4, 4'd5, 4'd5, 4'd6, 4'd7, 4'd7, 4'd5};

    // SEQUENCE TIMING
    localparam int SETTLE_CYCLES  = 3;    // SYNC edge to the first LEAD that belongs to the new band
    localparam int VOTE_CYCLES    = 64;
    localparam int RAIL_CYCLES    = 32;
    localparam int TIMEOUT_CYCLES = 300;  // 3 µs of WIDE cycles

    localparam int FIRST_SAMPLE = SETTLE_CYCLES - 1;
    localparam int LAST_SAMPLE  = FIRST_SAMPLE + VOTE_CYCLES - 1;
    localparam logic [6:0] NO_WIDE = 7'(VOTE_CYCLES);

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
    localparam logic [4:0] ADDR_START     = 5'h0b;

    localparam logic [1:0] MODE_NORMAL   = 2'd0;
    localparam logic [1:0] MODE_FLL_ONLY = 2'd1;

    typedef enum logic [2:0] {
        DOWN,    // power-down
        STARTUP, // bias and ring start
        SEARCH,  // band search
        RUN,     // acquisition while the FLD holds FLL_EN, track after the handoff
        FAIL     // no band reaches the channel, FLL-only held
    } state_t;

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
    logic       vt_high_sync;
    logic       vt_low_sync;

    always_ff @(posedge ref_d or negedge reset_n) begin
        if (!reset_n) begin
            vt_high_pipe <= 2'b00;
            vt_low_pipe  <= 2'b00;
        end else begin
            vt_high_pipe <= {vt_high_pipe[0], vt_high};
            vt_low_pipe  <= {vt_low_pipe[0], vt_low};
        end
    end

    assign vt_high_sync = vt_high_pipe[1];
    assign vt_low_sync  = vt_low_pipe[1];

    // REGISTER FILE
    logic [1:0] mode;
    logic [2:0] channel;        // k - 8
    logic [7:0] band_ovr;       // bit 7 enables the override
    logic [7:0] pw_ovr;         // bit 7 enables the override
    logic [3:0] win_l;
    logic [3:0] win_u;
    logic [7:0] fld_m;
    logic [3:0] fld_k;
    logic [7:0] start_cycles;
    logic [3:0] pw_table [16];

    always_ff @(posedge ref_d or negedge reset_n) begin
        if (!reset_n) begin
            mode         <= MODE_NORMAL;
            channel      <= 3'd0;
            band_ovr     <= 8'h00;
            pw_ovr       <= 8'h00;
            win_l        <= WIN_L;
            win_u        <= WIN_U;
            fld_m        <= FLD_M;
            fld_k        <= FLD_K;
            start_cycles <= START;
            for (int i = 0; i < 16; i++) pw_table[i] <= PW_TABLE[60 - 4*i +: 4];
        end else if (we) begin
            if (addr[4]) pw_table[addr[3:0]] <= wdata[3:0];
            else begin
                case (addr)
                    ADDR_CTRL:     mode         <= wdata[1:0];
                    ADDR_CHANNEL:  channel      <= wdata[2:0];
                    ADDR_BAND_OVR: band_ovr     <= {wdata[7], 3'b000, wdata[3:0]};
                    ADDR_PW_OVR:   pw_ovr       <= {wdata[7], 3'b000, wdata[3:0]};
                    ADDR_WIN_L:    win_l        <= wdata[3:0];
                    ADDR_WIN_U:    win_u        <= wdata[3:0];
                    ADDR_FLD_M:    fld_m        <= wdata;
                    ADDR_FLD_K:    fld_k        <= wdata[3:0];
                    ADDR_START:    start_cycles <= wdata;
                    default: ;
                endcase
            end
        end
    end

    // WRITE DECODE
    // The sequencer acts on a mode or START write at the edge that stores it.
    logic       restart;
    logic       k_write;
    logic [1:0] mode_next;
    logic [7:0] start_next;
    logic       normal_next;
    logic       down_next;

    assign restart     = we && ((addr == ADDR_CTRL && wdata[7]) || addr == ADDR_CHANNEL);
    assign k_write     = we && addr == ADDR_FLD_K;
    assign mode_next   = (we && addr == ADDR_CTRL) ? wdata[1:0] : mode;
    assign start_next  = (we && addr == ADDR_START) ? wdata : start_cycles;
    assign normal_next = (mode_next == MODE_NORMAL);
    assign down_next   = mode_next[1];

    // SEQUENCER STATE
    state_t     state;
    logic [8:0] count;          // start wait, decision cycle, or acquisition timer
    logic [6:0] tally;          // LEAD votes, or cycles at a VTUNE rail
    logic [3:0] band_work;
    logic [3:0] probe;          // band bit under decision, zero for the final comparison
    logic [6:0] wide_first;     // first WIDE of this decision, NO_WIDE if none yet
    logic [3:0] kept_band;      // last band of the successive approximation
    logic [6:0] kept_time;
    logic       kept_on_tie;    // that band is the search result, so it wins a tie
    logic       search_fail;
    logic       lol_flag;
    logic [7:0] lol_count;

    state_t     state_next;
    logic [8:0] count_next;
    logic [6:0] tally_next;
    logic [3:0] band_next;
    logic [3:0] probe_next;
    logic [6:0] wide_first_next;
    logic [3:0] kept_band_next;
    logic [6:0] kept_time_next;
    logic       kept_on_tie_next;
    logic       search_fail_next;
    logic       lol_flag_next;
    logic [7:0] lol_count_next;
    logic       sync_next;

    // FLD and loss-of-lock results used by the sequencer
    logic fld_fll_en;
    logic lol_event;

    // DECISION ARITHMETIC
    logic       sampling;
    logic [6:0] wide_time;
    logic [6:0] lead_votes;
    logic       ring_slow;
    logic [3:0] neighbour;
    logic       keep_kept;

    assign sampling   = count >= 9'(FIRST_SAMPLE) && count <= 9'(LAST_SAMPLE);
    assign wide_time  = (wide_first == NO_WIDE && sampling && wide) ? 7'(count - 9'(FIRST_SAMPLE))
                                                                    : wide_first;
    assign lead_votes = tally + 7'(sampling && lead);
    assign ring_slow  = lead_votes > 7'(VOTE_CYCLES / 2);

    // The last trial band is always odd. The other band of the pair is the one above it when
    // it voted slow, except at band 15, and the one below when it voted fast.
    assign neighbour = ring_slow ? ((band_work == 4'd15) ? 4'd14 : band_work + 4'd1)
                                 : band_work - 4'd1;
    assign keep_kept = (kept_time > wide_time) || (kept_time == wide_time && kept_on_tie);

    // ACQUISITION ARITHMETIC
    logic band_fixed;
    logic rail;
    logic rail_done;
    logic timeout;
    logic step_up;
    logic step_out;

    assign band_fixed = band_ovr[7];
    assign rail       = vt_high_sync || vt_low_sync;
    assign rail_done  = rail && tally == 7'(RAIL_CYCLES - 1);
    assign timeout    = mode == MODE_NORMAL && wide && count == 9'(TIMEOUT_CYCLES - 1);
    assign step_up    = rail_done ? vt_high_sync : lead;
    assign step_out   = step_up ? (band_work == 4'd15) : (band_work == 4'd0);

    // NEXT STATE
    always_comb begin
        state_next       = state;
        count_next       = count;
        tally_next       = tally;
        band_next        = band_work;
        probe_next       = probe;
        wide_first_next  = wide_first;
        kept_band_next   = kept_band;
        kept_time_next   = kept_time;
        kept_on_tie_next = kept_on_tie;
        search_fail_next = search_fail;
        lol_flag_next    = lol_flag;
        lol_count_next   = lol_count;
        sync_next        = 1'b0;

        if (down_next) begin
            state_next = DOWN;
            count_next = 9'd0;
            sync_next  = 1'b1;
        end else if (state == DOWN) begin
            state_next = STARTUP;
            count_next = 9'd0;
            sync_next  = 1'b1;
        end else if (state == STARTUP && count + 9'd1 < {1'b0, start_next}) begin
            count_next = count + 9'd1;
            sync_next  = 1'b1;
        end else if (state == STARTUP || restart) begin
            // Each start of a search decision or an acquisition raises SYNC for one cycle.
            count_next       = 9'd0;
            tally_next       = 7'd0;
            wide_first_next  = NO_WIDE;
            search_fail_next = 1'b0;
            lol_flag_next    = 1'b0;
            lol_count_next   = 8'd0;
            sync_next        = 1'b1;
            if (band_fixed) state_next = RUN;
            else begin
                state_next = SEARCH;
                band_next  = 4'b1000;
                probe_next = 4'b1000;
            end
        end else begin
            case (state)

                // BAND SEARCH
                SEARCH: begin
                    count_next      = count + 9'd1;
                    tally_next      = lead_votes;
                    wide_first_next = wide_time;

                    if (probe != 4'd0 && count == 9'(LAST_SAMPLE)) begin
                        count_next      = 9'd0;
                        tally_next      = 7'd0;
                        wide_first_next = NO_WIDE;
                        sync_next       = 1'b1;
                        if (probe == 4'b0001) begin
                            kept_band_next   = band_work;
                            kept_time_next   = wide_time;
                            kept_on_tie_next = ring_slow;
                            band_next        = neighbour;
                        end else begin
                            band_next = (ring_slow ? band_work : band_work & ~probe) | (probe >> 1);
                        end
                        probe_next = probe >> 1;
                    end else if (probe == 4'd0 && (wide_time != NO_WIDE || count == 9'(LAST_SAMPLE))) begin
                        state_next = RUN;
                        count_next = 9'd0;
                        tally_next = 7'd0;
                        sync_next  = 1'b1;
                        if (keep_kept) band_next = kept_band;
                    end
                end

                // ACQUISITION AND TRACK
                RUN: begin
                    if (lol_event) begin
                        lol_flag_next  = 1'b1;
                        lol_count_next = lol_count + 8'(lol_count != 8'hff);
                        count_next     = 9'd0;
                        tally_next     = 7'd0;
                    end else if (fld_fll_en && !band_fixed) begin
                        count_next = count + 9'(wide && mode == MODE_NORMAL);
                        tally_next = rail ? tally + 7'd1 : 7'd0;
                        if (rail_done || timeout) begin
                            count_next = 9'd0;
                            tally_next = 7'd0;
                            if (step_out) begin
                                state_next       = FAIL;
                                search_fail_next = 1'b1;
                            end else begin
                                band_next = step_up ? band_work + 4'd1 : band_work - 4'd1;
                                sync_next = 1'b1;
                            end
                        end
                    end
                end

                default: ;
            endcase
        end
    end

    always_ff @(posedge ref_d or negedge reset_n) begin
        if (!reset_n) begin
            state       <= STARTUP;
            count       <= 9'd0;
            tally       <= 7'd0;
            band_work   <= 4'd8;
            probe       <= 4'd0;
            wide_first  <= NO_WIDE;
            kept_band   <= 4'd0;
            kept_time   <= 7'd0;
            kept_on_tie <= 1'b0;
            search_fail <= 1'b0;
            lol_flag    <= 1'b0;
            lol_count   <= 8'd0;
            sync        <= 1'b1;
        end else begin
            state       <= state_next;
            count       <= count_next;
            tally       <= tally_next;
            band_work   <= band_next;
            probe       <= probe_next;
            wide_first  <= wide_first_next;
            kept_band   <= kept_band_next;
            kept_time   <= kept_time_next;
            kept_on_tie <= kept_on_tie_next;
            search_fail <= search_fail_next;
            lol_flag    <= lol_flag_next;
            lol_count   <= lol_count_next;
            sync        <= sync_next;
        end
    end

    // FREQUENCY-LOCK DETECTOR
    logic fld_clear;

    assign fld_clear = state_next != RUN || sync_next || sync || !normal_next || lol_event;

    pll_fld fld (
        .clk         (ref_d),
        .rst_n       (reset_n),
        .clear       (fld_clear),
        .wide        (wide),
        .win_low     (win_l),
        .win_high    (win_u),
        .quiet_limit (fld_m),
        .wide_limit  ({4'd0, fld_k}),
        .fll_en      (fld_fll_en),
        .win         (win)
    );

    // LOSS OF LOCK
    // WIDE samples since the handoff, newest in bit 0. The count holds the ones among the last
    // 2K samples, so FLD_K is four bits wide to keep the history at 30 flip-flops.
    logic [29:0] wide_history;
    logic [4:0]  wide_count;
    logic [3:0]  lol_k;
    logic        wide_leaving;
    logic [4:0]  wide_count_next;
    logic        tracking;

    assign lol_k           = (fld_k == 4'd0) ? 4'd1 : fld_k;
    assign wide_leaving    = wide_history[{lol_k, 1'b0} - 5'd1];
    assign wide_count_next = wide_count + 5'(wide) - 5'(wide_leaving);
    assign tracking        = state == RUN && !fld_fll_en;
    assign lol_event       = tracking && wide_count_next >= {1'b0, lol_k};

    always_ff @(posedge ref_d or negedge reset_n) begin
        if (!reset_n) begin
            wide_history <= 30'd0;
            wide_count   <= 5'd0;
        end else if (!tracking || lol_event || k_write) begin
            wide_history <= 30'd0;
            wide_count   <= 5'd0;
        end else begin
            wide_history <= {wide_history[28:0], wide};
            wide_count   <= wide_count_next;
        end
    end

    // OUTPUTS
    logic normal;

    assign normal  = (mode == MODE_NORMAL);
    assign pd      = (state == DOWN);
    assign vt_hold = (state == STARTUP || state == SEARCH);
    assign fll_en  = (state == RUN && fld_fll_en) || state == FAIL;
    assign ss_en   = state == RUN && normal;
    assign dz_en   = normal && state != DOWN && state != FAIL;

    // DIVIDER AND ANALOG CODES
    assign p    = {1'b1, channel[2:1]};
    assign s    = channel[0];
    assign band = band_fixed ? band_ovr[3:0] : band_work;
    assign pw   = pw_ovr[7] ? pw_ovr[3:0] : pw_table[band];

    // STATUS
    logic       locked;
    logic [1:0] state_code;
    logic [7:0] status;

    assign locked = tracking && normal;

    always_comb begin
        case (state)
            SEARCH:  state_code = 2'd1;
            RUN:     state_code = fld_fll_en ? 2'd2 : 2'd3;
            FAIL:    state_code = 2'd2;
            default: state_code = 2'd0;
        endcase
    end

    assign status = {state_code, vt_low_sync, vt_high_sync, lol_flag, search_fail, fll_en, locked};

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
                ADDR_FLD_K:     rdata = {4'h0, fld_k};
                ADDR_STATUS:    rdata = status;
                ADDR_BAND:      rdata = {4'h0, band};
                ADDR_LOL_COUNT: rdata = lol_count;
                ADDR_START:     rdata = start_cycles;
                default:        rdata = 8'h00;
            endcase
        end
    end

endmodule
