// Behavioural Katmar macro: failing bits per trim code from the model's table, one planted fault.
`timescale 1ns / 1ps
module katmar_mem_model #(
    parameter real T_ACC = 2.4,    // under the 2.5 ns access budget
    parameter real T_HOLD = 0.2    // old Q until then
) (
    input  logic        clk,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    input  logic [2:0]  trim,
    output logic [15:0] q
);

    // fault kinds, at word fw bit fb
    localparam int NONE = 0;
    localparam int STUCK0 = 1;       // reads and holds 0
    localparam int STUCK1 = 2;       // reads and holds 1
    localparam int TRANS_UP = 3;     // cannot rise 0 -> 1
    localparam int TRANS_DOWN = 4;   // cannot fall 1 -> 0
    localparam int COUPLING = 5;     // its rise (cf_rise) or fall forces bit fb of word fw2 to cf_val
    localparam int DECODER = 6;      // address fw2 opens row fw; row fw2 is never reached

    logic [15:0] mem [0:15];
    logic [31:0] fail_tbl [0:127];   // code*16 + word: [31:16] read 1 for a 0, [15:0] read 0 for a 1
    int          fault = NONE;
    int          fw = 0, fb = 0, fw2 = 0;
    logic        cf_rise = 1'b1, cf_val = 1'b1;
    int          reads = 0, writes = 0;

    initial begin
        for (int i = 0; i < 16; i++) mem[i] = 'x;
        q = 'x;
    end

    function automatic logic [3:0] row(input logic [3:0] addr);
        return (fault == DECODER && addr == 4'(fw2)) ? 4'(fw) : addr;
    endfunction

    task automatic write_word(input logic [3:0] r, input logic [15:0] v);
        logic [15:0] old, nw;
        old = mem[r];
        nw = v;
        if (r == 4'(fw)) begin
            case (fault)
                STUCK0: nw[fb] = 1'b0;
                STUCK1: nw[fb] = 1'b1;
                TRANS_UP: if (old[fb] === 1'b0) nw[fb] = 1'b0;
                TRANS_DOWN: if (old[fb] === 1'b1) nw[fb] = 1'b1;
                COUPLING: if (old[fb] === !cf_rise && nw[fb] === cf_rise) mem[fw2][fb] = cf_val;
                default: ;
            endcase
        end
        mem[r] = nw;
    endtask

    function automatic logic [15:0] read_word(input logic [3:0] r, input logic [2:0] c);
        logic [15:0] v, f0, f1;
        v = mem[r];
        if (r == 4'(fw) && fault == STUCK0) v[fb] = 1'b0;
        if (r == 4'(fw) && fault == STUCK1) v[fb] = 1'b1;
        f0 = fail_tbl[{c, r}][31:16];
        f1 = fail_tbl[{c, r}][15:0];
        return (v | (~v & f0)) & ~(v & f1);
    endfunction

    always @(posedge clk) begin
        if (ce === 1'b1) begin
            if (we === 1'b1) begin
                writes++;
                if ($isunknown(a)) begin
                    for (int i = 0; i < 16; i++) mem[i] = 'x;
                end else begin
                    write_word(row(a), d);
                end
            end else if (we === 1'b0) begin
                logic [15:0] v;
                reads++;
                v = read_word(row(a), trim);
                // Q unknown in the access: a controller that samples too early reads X
                q <= #(T_HOLD) 'x;
                q <= #(T_ACC) v;
            end else begin
                q <= #(T_HOLD) 'x;
                for (int i = 0; i < 16; i++) mem[i] = 'x;
            end
        end else if (ce !== 1'b0) begin
            // unknown enable: anything may have happened
            q <= #(T_HOLD) 'x;
            for (int i = 0; i < 16; i++) mem[i] = 'x;
        end
    end

endmodule
