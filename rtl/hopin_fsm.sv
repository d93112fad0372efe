`timescale 1ns / 1ps

module hopin_fsm (
    input  logic       clk,
    input  logic       enable,
    input  logic       cal_start,
    input  logic       pd,
    output logic [7:0] code,
    output logic       half,
    output logic       tone_sel,
    output logic       swap,
    output logic       lim_en,
    output logic       cal_done
);

    localparam int SETTLE_CYCLES = 21;
    localparam int WAIT_CYCLES = 6;
    localparam int SAMPLE_CYCLES = 8;
    localparam int SWAP_CYCLES = 8;
    localparam int FINISH_CYCLES = 4;
    localparam int LOG_BITS = 12;

    // The bands are compared at this DAC code, so the band chosen is the
    // highest one whose code BAND_TRIAL lies below the tone. It places the
    // band switch inside each overlap and follows the tuning law: code 6 sits
    // about 9% of tune current above the bottom of a band, where net alpha at
    // the fast corner has left the band's low end.
    localparam logic [5:0] BAND_TRIAL = 6'd6;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        TRIAL,
        RESOLVE,
        FINISH
    } state_t;

    typedef enum logic [1:0] {
        BAND_DIRECT,
        BAND_SWAPPED,
        SEARCH_SWAPPED,
        SEARCH_DIRECT
    } phase_t;

    state_t state;
    phase_t phase;

    // reset release synchroniser
    logic reset_meta, reset_n;

    always_ff @(posedge clk or negedge enable) begin
        if (!enable) begin
            reset_meta <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n <= reset_meta;
        end
    end

    // input synchronisers
    // The cal_start chain and its previous-value flop reset to 1, so that a
    // level held high through reset never reads as a rising edge.
    logic start_meta, start_sync, start_last;
    logic pd_meta, pd_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start_meta <= 1'b1;
            start_sync <= 1'b1;
            start_last <= 1'b1;
            pd_meta <= 1'b0;
            pd_sync <= 1'b0;
        end else begin
            start_meta <= cal_start;
            start_sync <= start_meta;
            start_last <= start_sync;
            pd_meta <= pd;
            pd_sync <= pd_meta;
        end
    end

    logic start_edge;
    assign start_edge = start_sync & ~start_last;

    // bias hold-off
    logic [7:0] holdoff;
    logic ready;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            holdoff <= 8'd0;
            ready <= 1'b0;
        end else if (!ready) begin
            holdoff <= holdoff + 8'd1;
            ready <= (holdoff == 8'd255);
        end
    end

    // search datapath
    logic [4:0] count;
    logic [2:0] bit_index;
    logic       request;
    logic [7:0] trial;
    logic [1:0] first_band;
    logic [1:0] band;
    logic [1:0] lower_band;
    logic [5:0] first_result;
    logic [2:0] samples;
    logic [2:0] votes;
    logic       vote;
    logic       keep;
    logic [7:0] kept;
    logic       last_bit;
    logic       no_tone;
    logic [5:0] second_result;
    logic [LOG_BITS:0] target;
    logic [6:0] resolved;
    logic [LOG_BITS-1:0] resolved_log;
    logic [6:0] probe;
    logic [6:0] log_address;
    logic [LOG_BITS-1:0] log_value;
    logic [6:0] rounded;

    // A tie of the last four samples reads as pd = 0. The swapped orientation
    // reads pd inverted, so a tie leans the two results opposite ways and the
    // mean keeps no bias from it.
    assign votes = 3'(samples[0]) + 3'(samples[1]) + 3'(samples[2]) + 3'(pd_sync);
    assign vote = (votes >= 3'd3);
    assign keep = swap ? ~vote : vote;
    assign kept = keep ? trial : (trial & ~(8'd1 << bit_index));
    assign lower_band = (kept[7:6] < first_band) ? kept[7:6] : first_band;
    assign last_bit = (phase == BAND_DIRECT || phase == BAND_SWAPPED) ? (bit_index == 3'd6)
                                                                       : (bit_index == 3'd0);

    // A search that keeps every bit and another that keeps none means that pd
    // never moved, which is the sign of a missing tone. The mean of the two
    // would land mid band, so the code goes to the end that the first search
    // reached.
    assign no_tone = (first_result == 6'h3f && kept[5:0] == 6'h00)
                   || (first_result == 6'h00 && kept[5:0] == 6'h3f);

    // DAC tune current in half cells for a kept value {code[5:0], half}: a base
    // of 137 cells, 2 cells a code in the first eighth of the code and one more
    // in each eighth after it, the half step half the slope
    function automatic int tail_half_cells(input int value);
        int eighth;
        int slope;
        eighth = value / 16;
        slope = eighth + 2;
        return 2 * (137 + 4 * eighth * (eighth + 3) + ((value / 2) % 8) * slope)
               + (value % 2) * slope;
    endfunction

    // natural log of that current over its value at code 0, in 1/2048 of a neper
    function automatic logic [128*LOG_BITS-1:0] log_table();
        logic [128*LOG_BITS-1:0] entries;
        entries = '0;
        for (int value = 0; value < 128; value++)
            entries[value*LOG_BITS +: LOG_BITS] =
                LOG_BITS'($rtoi(2048.0 * $ln(real'(tail_half_cells(value)) / 274.0) + 0.5));
        return entries;
    endfunction

    localparam logic [128*LOG_BITS-1:0] LOG_TAIL = log_table();

    // The two searches are averaged in the log of the tune current, not in
    // code. A limiter offset moves the two searches by the same ratio of w0
    // either way, and w0 follows a power of the tune current, so the tone lies
    // at the geometric mean of their currents. The law of eighths changes the
    // step of w0 at every eighth, and the mean code of two searches on either
    // side of such a change lies off the tone. Each search's crossing is taken
    // at its half step. One table lookup a cycle: the two crossings, a 7-step
    // binary search for the highest value at or below their mean, and a last
    // step that moves up one value where the mean lies nearer to it.
    assign probe = resolved | (7'd1 << bit_index);

    always_comb begin
        case (count)
            5'd0: log_address = {first_result, 1'b1};
            5'd1: log_address = {second_result, 1'b1};
            5'd9: log_address = resolved + 7'd1;
            default: log_address = probe;
        endcase
    end

    assign log_value = LOG_TAIL[log_address*LOG_BITS +: LOG_BITS];
    assign rounded = (resolved != 7'h7f
                      && (LOG_BITS+1)'(resolved_log) + (LOG_BITS+1)'(log_value) <= target)
                     ? resolved + 7'd1 : resolved;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            phase <= BAND_DIRECT;
            count <= 5'd0;
            bit_index <= 3'd0;
            request <= 1'b0;
            trial <= 8'd0;
            first_band <= 2'd0;
            band <= 2'd0;
            first_result <= 6'd0;
            second_result <= 6'd0;
            target <= '0;
            resolved <= 7'd0;
            resolved_log <= '0;
            samples <= 3'd0;
            code <= 8'd0;
            half <= 1'b0;
            tone_sel <= 1'b0;
            swap <= 1'b0;
            lim_en <= 1'b0;
            cal_done <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (ready && (request || start_edge)) begin
                        request <= 1'b0;
                        cal_done <= 1'b0;
                        tone_sel <= 1'b1;
                        lim_en <= 1'b1;
                        swap <= 1'b0;
                        half <= 1'b0;
                        phase <= BAND_DIRECT;
                        bit_index <= 3'd7;
                        trial <= {2'b10, BAND_TRIAL};
                        code <= {2'b10, BAND_TRIAL};
                        count <= 5'd0;
                        state <= SETTLE;
                    end else if (start_edge) begin
                        request <= 1'b1;
                    end
                end

                // settle, longer after the tone is selected
                SETTLE: begin
                    if (count == ((phase == BAND_DIRECT) ? 5'(SETTLE_CYCLES - 1)
                                                          : 5'(SWAP_CYCLES - 1))) begin
                        count <= 5'd0;
                        state <= TRIAL;
                    end else begin
                        count <= count + 5'd1;
                    end
                end

                // settle, then sample pd and decide on the last four samples
                TRIAL: begin
                    if (count >= 5'(WAIT_CYCLES))
                        samples <= {samples[1:0], pd_sync};
                    if (count == 5'(WAIT_CYCLES + SAMPLE_CYCLES - 1)) begin
                        count <= 5'd0;
                        if (!last_bit) begin
                            bit_index <= bit_index - 3'd1;
                            trial <= kept | (8'd1 << (bit_index - 3'd1));
                            code <= kept | (8'd1 << (bit_index - 3'd1));
                        end else begin
                            case (phase)
                                BAND_DIRECT: begin
                                    first_band <= kept[7:6];
                                    swap <= 1'b1;
                                    bit_index <= 3'd7;
                                    trial <= {2'b10, BAND_TRIAL};
                                    code <= {2'b10, BAND_TRIAL};
                                    phase <= BAND_SWAPPED;
                                    state <= SETTLE;
                                end

                                // Where the two band choices differ, the tone lies in the
                                // overlap and the lower band is taken. The swapped search
                                // runs first, straight after this choice, to save a swap.
                                BAND_SWAPPED: begin
                                    band <= lower_band;
                                    bit_index <= 3'd5;
                                    trial <= {lower_band, 6'h20};
                                    code <= {lower_band, 6'h20};
                                    phase <= SEARCH_SWAPPED;
                                    state <= SETTLE;
                                end

                                SEARCH_SWAPPED: begin
                                    first_result <= kept[5:0];
                                    swap <= 1'b0;
                                    bit_index <= 3'd5;
                                    trial <= {band, 6'h20};
                                    code <= {band, 6'h20};
                                    phase <= SEARCH_DIRECT;
                                    state <= SETTLE;
                                end

                                SEARCH_DIRECT: begin
                                    second_result <= kept[5:0];
                                    resolved <= 7'd0;
                                    resolved_log <= '0;
                                    bit_index <= 3'd6;
                                    lim_en <= 1'b0;
                                    tone_sel <= 1'b0;
                                    swap <= 1'b0;
                                    if (no_tone) begin
                                        code <= {band, first_result};
                                        half <= first_result[0];
                                        state <= FINISH;
                                    end else begin
                                        state <= RESOLVE;
                                    end
                                end
                            endcase
                        end
                    end else begin
                        count <= count + 5'd1;
                    end
                end

                RESOLVE: begin
                    count <= count + 5'd1;
                    case (count)
                        5'd0: target <= (LOG_BITS+1)'(log_value);
                        5'd1: target <= target + (LOG_BITS+1)'(log_value);
                        5'd9: begin
                            code <= {band, rounded[6:1]};
                            half <= rounded[0];
                            count <= 5'd0;
                            state <= FINISH;
                        end
                        default: begin
                            if ({log_value, 1'b0} <= target) begin
                                resolved <= probe;
                                resolved_log <= log_value;
                            end
                            bit_index <= bit_index - 3'd1;
                        end
                    endcase
                end

                FINISH: begin
                    if (count == 5'(FINISH_CYCLES - 2)) begin
                        count <= 5'd0;
                        cal_done <= 1'b1;
                        state <= IDLE;
                    end else begin
                        count <= count + 5'd1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
