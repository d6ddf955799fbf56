// Katmar self-test: March C- over the 16 words at trim codes 0, 1, ... until one passes.
// In test mode the controller drives CE, WE, A, D and TRIM and compares Q two edges after
// each read: the macro captures the read at the next edge, and Q is valid within that cycle.
// It stops at the first code whose whole March passes (done = 1, pass = 1, code = that code);
// if code 7 fails too it stops with done = 1, pass = 0, code = 7 and never wraps to code 0.
module katmar_bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test_en,
    output logic        ce,
    output logic        we,
    output logic [3:0]  a,
    output logic [15:0] d,
    output logic [2:0]  trim,
    input  logic [15:0] q,
    output logic        pass,
    output logic        done,
    output logic [2:0]  code
);

    typedef enum logic [1:0] {IDLE, RUN, DRAIN, FINISH} state_t;

    localparam logic [2:0] LAST_ELEM = 3'd5;

    // March C-: element, order, operations
    //   0  up    w0
    //   1  up    r0 w1
    //   2  up    r1 w0
    //   3  down  r0 w1
    //   4  down  r1 w0
    //   5  up    r0
    function automatic logic elem_down(input logic [2:0] e);
        return (e == 3'd3) || (e == 3'd4);
    endfunction

    state_t      state;
    logic [2:0]  elem;
    logic [3:0]  addr;
    logic        wphase;   // write of a read-then-write element
    logic        fail;

    // read check pipeline: issued, captured by the macro, compared
    logic        chk1, chk2;
    logic        exp1, exp2;

    logic        down, two_ops, op_write, op_value, last_addr, last_op;
    logic [3:0]  next_start;

    always_comb begin
        down       = elem_down(elem);
        two_ops    = (elem != 3'd0) && (elem != LAST_ELEM);
        op_write   = (elem == 3'd0) || wphase;
        op_value   = wphase ? (elem == 3'd1) || (elem == 3'd3)    // w1
                            : (elem == 3'd2) || (elem == 3'd4);   // r1; element 0 writes 0
        last_addr  = down ? (addr == 4'h0) : (addr == 4'hf);
        last_op    = last_addr && (!two_ops || wphase);
        next_start = elem_down(elem + 3'd1) ? 4'hf : 4'h0;
    end

    assign trim = code;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= IDLE;
            elem   <= 3'd0;
            addr   <= 4'h0;
            wphase <= 1'b0;
            fail   <= 1'b0;
            chk1   <= 1'b0;
            chk2   <= 1'b0;
            exp1   <= 1'b0;
            exp2   <= 1'b0;
            ce     <= 1'b0;
            we     <= 1'b0;
            a      <= 4'h0;
            d      <= 16'h0000;
            pass   <= 1'b0;
            done   <= 1'b0;
            code   <= 3'd0;
        end else begin
            fail <= fail | (chk2 & (q != {16{exp2}}));
            chk2 <= chk1;
            exp2 <= exp1;
            chk1 <= 1'b0;
            ce   <= 1'b0;
            we   <= 1'b0;

            if (!test_en) begin
                // out of test mode: idle; a finished result stays for the tester
                state <= IDLE;
                if (state == RUN || state == DRAIN) begin
                    done <= 1'b0;
                    pass <= 1'b0;
                end
            end else begin
                case (state)
                    IDLE: begin
                        state  <= RUN;
                        code   <= 3'd0;
                        pass   <= 1'b0;
                        done   <= 1'b0;
                        elem   <= 3'd0;
                        addr   <= 4'h0;
                        wphase <= 1'b0;
                        fail   <= 1'b0;
                    end
                    RUN: begin
                        ce   <= 1'b1;
                        we   <= op_write;
                        a    <= addr;
                        d    <= {16{op_value}};
                        chk1 <= ~op_write;
                        exp1 <= op_value;
                        if (two_ops && !wphase) begin
                            wphase <= 1'b1;
                        end else begin
                            wphase <= 1'b0;
                            if (!last_op) begin
                                addr <= down ? addr - 4'h1 : addr + 4'h1;
                            end else if (elem == LAST_ELEM) begin
                                state <= DRAIN;
                            end else begin
                                elem <= elem + 3'd1;
                                addr <= next_start;
                            end
                        end
                    end
                    DRAIN: begin
                        // decide once the last read has been compared
                        if (!chk1 && !chk2) begin
                            if (!fail) begin
                                state <= FINISH;
                                done  <= 1'b1;
                                pass  <= 1'b1;
                            end else if (code == 3'd7) begin
                                state <= FINISH;
                                done  <= 1'b1;
                            end else begin
                                state <= RUN;
                                code  <= code + 3'd1;
                                elem  <= 3'd0;
                                addr  <= 4'h0;
                                fail  <= 1'b0;
                            end
                        end
                    end
                    default: ;   // FINISH: hold until test mode ends
                endcase
            end
        end
    end

endmodule
