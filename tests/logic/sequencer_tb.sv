// Sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb;

    localparam int LAST_STEP = 37;
    localparam int RANDOM_CYCLES = 4000;
    localparam real HALF_PERIOD = 10.0;

    logic       tclk = 1'b0;
    logic       tmode;
    logic       por_n;
    logic       sel_s1;
    logic       sel_s2;
    logic       sel_vout;
    logic       sel_vref;
    logic [4:0] code;
    logic       dis;

    int model_step = 0;
    int checks = 0;
    int failures = 0;
    int reset_unknown = 0;
    int seed = 20261220;

    sequencer dut (
        .tclk(tclk),
        .tmode(tmode),
        .por_n(por_n),
        .sel_s1(sel_s1),
        .sel_s2(sel_s2),
        .sel_vout(sel_vout),
        .sel_vref(sel_vref),
        .code(code),
        .dis(dis)
    );

    // expected outputs {sel_s1, sel_s2, sel_vout, sel_vref, code, dis} of a step
    function automatic logic [9:0] expected(input int step);
        logic [4:0] sink;
        sink = 5'd0;
        if (step >= 5 && step <= 35)
            sink = 5'(step - 4);
        case (step)
            1: return {4'b1000, 5'd0, 1'b0};
            2: return {4'b0100, 5'd0, 1'b0};
            3: return {4'b0010, 5'd0, 1'b0};
            4: return {4'b0001, 5'd0, 1'b0};
            36: return {4'b0000, 5'd0, 1'b0};
            37: return {4'b0000, 5'd0, 1'b1};
            default:
                if (sink != 5'd0)
                    return {4'b0010, sink, 1'b0};
                else
                    return 10'd0;
        endcase
    endfunction

    function automatic logic [9:0] observed();
        return {sel_s1, sel_s2, sel_vout, sel_vref, code, dis};
    endfunction

    // compare every output bit with the model
    task automatic check_outputs(input string where);
        logic [9:0] want;
        logic [9:0] got;
        want = expected(model_step);
        got = observed();
        for (int bit_index = 0; bit_index < 10; bit_index++) begin
            checks++;
            if (got[bit_index] !== want[bit_index]) begin
                failures++;
                if (failures <= 20)
                    $display("FAIL %s: step %0d bit %0d is %b, expected %b", where, model_step, bit_index,
                             got[bit_index], want[bit_index]);
            end
        end
        checks++;
        if ((sel_s1 + sel_s2 + sel_vout + sel_vref) > 1) begin
            failures++;
            $display("FAIL %s: step %0d has more than one select high", where, model_step);
        end
    endtask

    // count unknown outputs while reset is held
    task automatic check_reset(input string where);
        logic [9:0] got;
        got = observed();
        for (int bit_index = 0; bit_index < 10; bit_index++) begin
            if ($isunknown(got[bit_index])) begin
                reset_unknown++;
                $display("FAIL %s: output bit %0d is %b after reset", where, bit_index, got[bit_index]);
            end
        end
        check_outputs(where);
    endtask

    // one rising edge, checked half a period later
    task automatic clock_once(input string where);
        #(HALF_PERIOD) tclk = 1'b1;
        if (tmode && por_n && model_step < LAST_STEP)
            model_step++;
        #(HALF_PERIOD) tclk = 1'b0;
        check_outputs(where);
    endtask

    // drop TMODE between clock edges
    task automatic drop_tmode(input string where);
        #(HALF_PERIOD / 2) tmode = 1'b0;
        model_step = 0;
        #(HALF_PERIOD / 4);
        check_reset(where);
    endtask

    task automatic raise_tmode();
        #(HALF_PERIOD / 2) tmode = 1'b1;
        #(HALF_PERIOD / 4);
        check_outputs("tmode rising");
    endtask

    // pulse the power-on reset between clock edges
    task automatic pulse_por(input string where);
        #(HALF_PERIOD / 2) por_n = 1'b0;
        model_step = 0;
        #(HALF_PERIOD / 4);
        check_reset(where);
        por_n = 1'b1;
    endtask

    initial begin
        // power-up with TMODE already high: only the power-on reset clears the steps.
        // Both start unknown, as with the supply off, and then the reset is driven low.
        $display("reset test, TMODE high from power-up");
        #(HALF_PERIOD / 4) tmode = 1'b1;
        por_n = 1'b0;
        #(HALF_PERIOD);
        check_reset("power-on reset, TMODE high");
        clock_once("clock in power-on reset");
        #(HALF_PERIOD / 4) por_n = 1'b1;
        #(HALF_PERIOD / 4);
        check_reset("power-on reset released, TMODE high");
        for (int cycle = 0; cycle < 3; cycle++)
            clock_once("sequence after power-on reset");

        // TMODE driven low, as a tester does after power-up
        $display("reset test, TMODE low");
        #(HALF_PERIOD / 4) tmode = 1'b0;
        model_step = 0;
        #(HALF_PERIOD);
        check_reset("reset by TMODE");

        // clocks while TMODE is low must not move the step
        for (int cycle = 0; cycle < 4; cycle++)
            clock_once("clock in reset");

        // whole sequence, then the hold at the last step
        $display("whole sequence");
        raise_tmode();
        for (int cycle = 0; cycle < LAST_STEP + 12; cycle++)
            clock_once("whole sequence");
        drop_tmode("reset after hold");

        // TMODE dropped at every step
        $display("reset at every step");
        for (int stop = 0; stop <= LAST_STEP + 2; stop++) begin
            raise_tmode();
            for (int cycle = 0; cycle < stop; cycle++)
                clock_once("run to reset");
            drop_tmode($sformatf("reset at step %0d", stop));
            clock_once("clock after reset");
        end

        // random runs with a fixed seed
        $display("random runs, seed %0d", seed);
        raise_tmode();
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            if ($urandom(seed) % 211 == 0)
                pulse_por("random power-on reset");
            seed = seed + 1;
            if ($urandom(seed) % 53 == 0) begin
                if (tmode)
                    drop_tmode("random reset");
                else
                    raise_tmode();
            end
            seed = seed + 1;
            clock_once("random run");
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknown = %0d", reset_unknown);
        $finish;
    end

endmodule
