// Test sequencer

// The step is held in the output registers themselves, so every output
// comes straight from a flip-flop and never glitches while the step changes.
// Only the park step needs a register of its own, because its outputs are
// the same as those of reset.
module sequencer (
    input  logic       tclk,
    input  logic       tmode,
    input  logic       por_n,
    output logic       sel_s1,
    output logic       sel_s2,
    output logic       sel_vout,
    output logic       sel_vref,
    output logic [4:0] code,
    output logic       dis
);

    localparam logic [4:0] CODE_FIRST = 5'd1;
    localparam logic [4:0] CODE_LAST  = 5'd31;

    logic run_n;
    logic park;
    logic idle;
    logic sweeping;
    logic sweep_next;

    // decode the present step
    assign idle       = !(sel_s1 || sel_s2 || sel_vout || sel_vref || park || dis);
    assign sweeping   = sel_vout && (code != 5'd0);
    assign sweep_next = sweeping && (code != CODE_LAST);

    // hold in reset while TMODE is low or the test supply is still coming up.
    // The power-on reset matters when TMODE rises with VDDT: the flip-flops
    // then power up at random and TMODE alone would never clear them.
    assign run_n = tmode && por_n;

    // advance one step per clock
    always_ff @(posedge tclk or negedge run_n) begin
        if (!run_n) begin
            sel_s1   <= 1'b0;
            sel_s2   <= 1'b0;
            sel_vout <= 1'b0;
            sel_vref <= 1'b0;
            code     <= 5'd0;
            park     <= 1'b0;
            dis      <= 1'b0;
        end else begin
            sel_s1   <= idle;
            sel_s2   <= sel_s1;
            sel_vout <= sel_s2 || sel_vref || sweep_next;
            sel_vref <= sel_vout && (code == 5'd0);
            if (sel_vref)
                code <= CODE_FIRST;
            else if (sweep_next)
                code <= code + 5'd1;
            else
                code <= 5'd0;
            park     <= sweeping && (code == CODE_LAST);
            dis      <= park || dis;
        end
    end

endmodule
