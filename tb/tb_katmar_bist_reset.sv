// katmar_bist reset with unknown inputs before it; prints unknown_after_reset = N (bits X or Z).
`timescale 1ns / 1ps
module tb_katmar_bist_reset;

    localparam real PERIOD = 10.0;

    logic        clk = 1'bx;
    logic        rst_n = 1'bx;
    logic        test_en = 1'bx;
    logic        ce, we, pass, done;
    logic [3:0]  a;
    logic [15:0] d, q, q_mem;
    logic [2:0]  trim, code;
    logic        use_mem = 1'b0;

    int unknown = 0;
    int samples = 0;

    katmar_bist dut (
        .clk(clk), .rst_n(rst_n), .test_en(test_en),
        .ce(ce), .we(we), .a(a), .d(d), .trim(trim), .q(q),
        .pass(pass), .done(done), .code(code)
    );

    katmar_mem_model mem (
        .clk(clk), .ce(ce), .we(we), .a(a), .d(d), .trim(trim), .q(q_mem)
    );

    assign q = use_mem ? q_mem : 16'bx;

    task automatic sample(input string phase);
        logic [28:0] outs;
        outs = {ce, we, a, d, trim, pass, done, code};
        samples++;
        for (int i = 0; i < 29; i++) begin
            if ($isunknown(outs[i])) unknown++;
        end
        if ($isunknown(outs)) $display("FAIL %0t %s: outputs %b", $time, phase, outs);
    endtask

    // n clock periods, sampled twice in each
    task automatic check(input string phase, input int n);
        repeat (n) begin
            #(PERIOD / 4);
            sample(phase);
            #(PERIOD / 2);
            sample(phase);
            #(PERIOD / 4);
        end
    endtask

    initial begin
        for (int i = 0; i < 128; i++) mem.fail_tbl[i] = 32'h0;

        // everything unknown, then the clock starts with the inputs still unknown
        #(2 * PERIOD);
        clk = 1'b0;
        fork
            forever #(PERIOD / 2) clk = ~clk;
        join_none
        #(3 * PERIOD);

        // reset asserted with test_en and Q still unknown
        rst_n = 1'b0;
        #1;
        check("in reset, inputs unknown", 4);

        // inputs known, reset released
        test_en = 1'b0;
        use_mem = 1'b1;
        check("in reset", 2);
        rst_n = 1'b1;
        check("out of test mode", 10);

        // a whole run at code 0 and the result held
        test_en = 1'b1;
        check("test mode", 200);
        if (done !== 1'b1 || pass !== 1'b1 || code !== 3'd0)
            $display("note: run ended with done %b pass %b code %b", done, pass, code);

        $display("reset test: %0d samples of 29 output bits", samples);
        $display("unknown_after_reset = %0d", unknown);
        $finish;
    end

endmodule
