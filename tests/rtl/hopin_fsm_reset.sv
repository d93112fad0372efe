`timescale 1ns / 1fs

module hopin_fsm_reset;

    import hopin_params::*;

    localparam real PERIOD_NS = 25.0;
    localparam int HOLD_OFF = 256;
    localparam int CALIBRATION = 300;

    logic       clk = 1'b0;
    logic       enable = 1'b0;
    logic       cal_start = 1'b0;
    logic [1:0] q = 2'd1;
    wire  [7:0] code;
    wire        half;
    wire        tone_sel;
    wire        swap;
    wire        lim_en;
    wire        cal_done;

    hopin_model model (.*);

    always #(PERIOD_NS / 2.0) clk = ~clk;

    int unknown = 0;
    int checks = 0;

    // every output bit of the FSM
    task automatic check(input string when);
        logic [12:0] outputs;
        int count = 0;
        outputs = {code, half, tone_sel, swap, lim_en, cal_done};
        foreach (outputs[i])
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                count++;
        checks++;
        unknown += count;
        if (count > 0)
            $display("FAIL %0d unknown output bits %b (code, half, tone_sel, swap, lim_en, cal_done) %s, at %.1f ns",
                     count, outputs, when, $realtime);
    endtask

    task automatic check_cycles(input int cycles, input string when);
        repeat (cycles) begin
            @(negedge clk);
            check(when);
        end
    endtask

    task automatic pulse_start();
        @(negedge clk);
        cal_start = 1'b1;
        repeat (3) @(negedge clk);
        cal_start = 1'b0;
    endtask

    string params;

    // pd comes from the model's flip-flop, which has no reset and stays unknown until
    // the limiters run
    initial begin
        if (!$value$plusargs("params=%s", params))
            $fatal(1, "+params=FILE is needed");
        load(params);
        model.source.tone_hz = 20.0e6;
        model.source.tone_v = tone_vi_v;

        // enable low with the clock running
        repeat (2) @(posedge clk);
        check_cycles(8, "with enable low");

        // after enable rises, through the hold-off and a calibration
        enable = 1'b1;
        check_cycles(HOLD_OFF + 8, "in the hold-off");
        fork
            pulse_start();
            check_cycles(CALIBRATION, "in the first calibration");
        join

        // enable low in the middle of a search, off the clock edge
        pulse_start();
        check_cycles(120, "in the second calibration");
        #7 enable = 1'b0;
        #1 check("just after enable fell");
        check_cycles(8, "with enable low again");
        enable = 1'b1;
        check_cycles(HOLD_OFF + 8, "in the second hold-off");
        fork
            pulse_start();
            check_cycles(CALIBRATION, "in the calibration after the second reset");
        join

        $display("%0d checks of 13 output bits", checks);
        $display("unknown_outputs = %0d", unknown);
        if (unknown > 0)
            $fatal(1, "unknown outputs after reset");
        $finish(0);
    end

    initial begin
        #1ms;
        $fatal(1, "time limit: the reset test did not finish");
    end

endmodule
