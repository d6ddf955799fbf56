// katmar_bist around a behavioural macro and the model's tables (+tables=DIR); prints failures = N.
`timescale 1ns / 1ps
module tb_katmar_bist;

    localparam real PERIOD = 10.0;
    localparam real T_CQ = 0.3;           // controller clock to output, seen by the macro
    localparam int OPS = 10 * 16;         // March C-: 10N
    localparam int CODE_CYCLES = OPS + 3; // operations, then two cycles to compare the last read
    localparam int MAX_CYCLES = 1 + 8 * CODE_CYCLES;   // start, then all eight codes

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        test_en = 1'b0;
    logic        ce, we, pass, done;
    logic [3:0]  a;
    logic [15:0] d, q;
    logic [2:0]  trim, code;
    wire         ce_m, we_m;
    wire  [3:0]  a_m;
    wire  [15:0] d_m;
    wire  [2:0]  trim_m;

    int failures = 0;
    string tables;

    always #(PERIOD / 2) clk = ~clk;

    katmar_bist dut (
        .clk(clk), .rst_n(rst_n), .test_en(test_en),
        .ce(ce), .we(we), .a(a), .d(d), .trim(trim), .q(q),
        .pass(pass), .done(done), .code(code)
    );

    assign #(T_CQ) ce_m = ce;
    assign #(T_CQ) we_m = we;
    assign #(T_CQ) a_m = a;
    assign #(T_CQ) d_m = d;
    assign #(T_CQ) trim_m = trim;

    katmar_mem_model mem (
        .clk(clk), .ce(ce_m), .we(we_m), .a(a_m), .d(d_m), .trim(trim_m), .q(q)
    );

    // every edge: outputs known once reset has been applied; CE low out of test mode
    logic te_prev = 1'b0;
    logic checking = 1'b0;
    logic [29:0] outs;
    always @(posedge clk) begin
        if (checking) begin
            outs = {ce_m, we_m, a_m, d_m, trim_m, pass, done, code};
            if ($isunknown(outs)) begin
                failures++;
                $display("FAIL %0t: unknown output %b", $time, outs);
            end
            if (!te_prev && ce_m !== 1'b0) begin
                failures++;
                $display("FAIL %0t: CE high out of test mode", $time);
            end
        end
        te_prev <= test_en;
    end

    task automatic fail_msg(input string name, input string what);
        failures++;
        $display("FAIL %s: %s", name, what);
    endtask

    task automatic load_table(input string name, input string file);
        for (int i = 0; i < 128; i++) mem.fail_tbl[i] = 'x;
        $readmemh({tables, "/", file}, mem.fail_tbl);
        for (int i = 0; i < 128; i++) begin
            if ($isunknown(mem.fail_tbl[i])) begin
                fail_msg(name, {"table ", file, " missing or short"});
                break;
            end
        end
    endtask

    task automatic new_part(input int fault, input int fw, input int fb, input int fw2,
                            input logic cf_rise = 1'b1, input logic cf_val = 1'b1);
        for (int i = 0; i < 16; i++) mem.mem[i] = 'x;
        mem.fault = fault;
        mem.fw = fw;
        mem.fb = fb;
        mem.fw2 = fw2;
        mem.cf_rise = cf_rise;
        mem.cf_val = cf_val;
        mem.reads = 0;
        mem.writes = 0;
    endtask

    task automatic apply_reset(input string name);
        @(negedge clk);
        test_en = 1'b0;
        rst_n = 1'b0;
        #1;
        if ({ce, we, pass, done, code} !== 7'b0) fail_msg(name, "outputs not cleared by reset");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        checking = 1'b1;
    endtask

    // run until done; returns the cycles from test_en to done (-1: done never rose)
    task automatic run_to_done(input string name, output int cycles);
        cycles = -1;
        @(negedge clk);
        test_en = 1'b1;
        for (int n = 1; n <= MAX_CYCLES + 20; n++) begin
            @(posedge clk);
            #1;
            if (done === 1'b1) begin
                cycles = n;
                break;
            end
        end
        if (cycles < 0) fail_msg(name, $sformatf("done not raised within %0d cycles", MAX_CYCLES + 20));
        else if (cycles > MAX_CYCLES) fail_msg(name, $sformatf("done after %0d cycles, over %0d", cycles, MAX_CYCLES));
    endtask

    // the outputs and the operation count against the case's expectation, then leave test mode
    task automatic check_result(input string name, input logic exp_pass, input logic [2:0] exp_code,
                                input int cycles);
        int codes_run, ops;
        logic [1:0] held;
        codes_run = exp_pass ? int'(exp_code) + 1 : 8;
        ops = mem.reads + mem.writes;
        $display("case %s: done %0b pass %0b code %0d, expected done 1 pass %0b code %0d; %0d cycles, %0d operations",
                 name, done, pass, code, exp_pass, exp_code, cycles, ops);
        if (done !== 1'b1 || pass !== exp_pass || code !== exp_code) fail_msg(name, "wrong result");
        if (ops != OPS * codes_run) fail_msg(name, $sformatf("%0d operations, expected %0d", ops, OPS * codes_run));
        // result holds in test mode, and after it for the tester
        repeat (5) @(posedge clk);
        #1;
        if (done !== 1'b1 || pass !== exp_pass || code !== exp_code || ce !== 1'b0) fail_msg(name, "result not held");
        @(negedge clk);
        test_en = 1'b0;
        repeat (5) @(posedge clk);
        #1;
        held = {pass, done};
        if (held !== {exp_pass, 1'b1} || code !== exp_code || ce !== 1'b0) fail_msg(name, "result not kept out of test mode");
    endtask

    task automatic run_case(input string name, input string file, input int fault, input int fw,
                            input int fb, input int fw2, input logic exp_pass, input logic [2:0] exp_code,
                            output logic [4:0] result, input logic cf_rise = 1'b1, input logic cf_val = 1'b1);
        int cycles;
        load_table(name, file);
        new_part(fault, fw, fb, fw2, cf_rise, cf_val);
        apply_reset(name);
        run_to_done(name, cycles);
        result = {done, pass, code};
        check_result(name, exp_pass, exp_code, cycles);
    endtask

    // a run broken by reset or by leaving test mode, then a whole run of the same part
    task automatic run_broken(input string name, input string file, input bit by_reset,
                              input int after, input logic exp_pass, input logic [2:0] exp_code);
        int cycles;
        load_table(name, file);
        new_part(0, 0, 0, 0);
        apply_reset(name);
        @(negedge clk);
        test_en = 1'b1;
        repeat (after) @(posedge clk);
        #3;
        if (by_reset) begin
            rst_n = 1'b0;
            checking = 1'b0;
            #0.5;
            if ({ce, we, pass, done, code} !== 7'b0) fail_msg(name, "outputs not cleared by reset in mid-run");
            @(negedge clk);
            rst_n = 1'b1;
            checking = 1'b1;
            test_en = 1'b0;
        end else begin
            test_en = 1'b0;
            repeat (3) @(posedge clk);
            #1;
            if (done !== 1'b0 || ce !== 1'b0) fail_msg(name, "run not stopped out of test mode");
        end
        repeat (3) @(negedge clk);
        mem.reads = 0;
        mem.writes = 0;
        run_to_done(name, cycles);
        check_result(name, exp_pass, exp_code, cycles);
    endtask

    logic [4:0] r5, r6, r;

    initial begin
        if (!$value$plusargs("tables=%s", tables)) tables = "tests/cases/bist";

        // the model's tables: first passing code 0, 5, 6, 7, none
        run_case("nominal", "nominal_tt.mem", 0, 0, 0, 0, 1'b1, 3'd0, r);
        run_case("first5", "first5.mem", 0, 0, 0, 0, 1'b1, 3'd5, r5);
        run_case("first6", "first6.mem", 0, 0, 0, 0, 1'b1, 3'd6, r6);
        if (r5 === r6) fail_msg("first5/first6", "same outputs for first passing codes 5 and 6");
        run_case("first7", "first7.mem", 0, 0, 0, 0, 1'b1, 3'd7, r);
        run_case("no_pass", "never.mem", 0, 0, 0, 0, 1'b0, 3'd7, r);

        // broken runs, then a whole run
        run_broken("reset_mid_run", "first5.mem", 1'b1, 500, 1'b1, 3'd5);
        run_broken("reset_code7", "never.mem", 1'b1, 1200, 1'b0, 3'd7);
        run_broken("test_mode_left", "first6.mem", 1'b0, 700, 1'b1, 3'd6);

        // planted memory faults on a nominal part: every code fails
        run_case("stuck0_w9_b3", "nominal_tt.mem", 1, 9, 3, 0, 1'b0, 3'd7, r);
        run_case("stuck1_w0_b15", "nominal_tt.mem", 2, 0, 15, 0, 1'b0, 3'd7, r);
        run_case("transition_up_w5_b7", "nominal_tt.mem", 3, 5, 7, 0, 1'b0, 3'd7, r);
        run_case("transition_down_w12_b0", "nominal_tt.mem", 4, 12, 0, 0, 1'b0, 3'd7, r);
        // coupling between neighbouring words, each needing a different part of March C-
        run_case("coupling_rise_w6_sets_w7_b4", "nominal_tt.mem", 5, 6, 4, 7, 1'b0, 3'd7, r, 1'b1, 1'b1);
        run_case("coupling_rise_w7_sets_w6_b4", "nominal_tt.mem", 5, 7, 4, 6, 1'b0, 3'd7, r, 1'b1, 1'b1);
        run_case("coupling_fall_w10_clears_w9_b11", "nominal_tt.mem", 5, 10, 11, 9, 1'b0, 3'd7, r, 1'b0, 1'b0);
        run_case("coupling_fall_w14_sets_w15_b2", "nominal_tt.mem", 5, 14, 2, 15, 1'b0, 3'd7, r, 1'b0, 1'b1);
        run_case("coupling_rise_w1_clears_w0_b9", "nominal_tt.mem", 5, 1, 9, 0, 1'b0, 3'd7, r, 1'b1, 1'b0);
        run_case("decoder_a11_on_row3", "nominal_tt.mem", 6, 3, 0, 11, 1'b0, 3'd7, r);
        run_case("decoder_a2_on_row13", "nominal_tt.mem", 6, 13, 0, 2, 1'b0, 3'd7, r);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
