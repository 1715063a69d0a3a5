// =====================================================================
//  sahra_logic_reset_tb.sv -- reset test, no unknown output after rstn
// =====================================================================
// Each copy holds one combination of the inputs, so no p2 fall reaches a
// register after time 0. Verilog counts the time-0 step of p2 from x to 0
// as a fall, so only the copies with p2 high leave x by rstn alone. Bank B
// starts with rstn high and its registers unknown, which is not judged.

`timescale 1ns / 1ps

module sahra_logic_reset_tb;

    logic rstn_a, rstn_b;
    logic [4:0] held [0:31];
    wire  [7:0] out_a [0:31];
    wire  [7:0] out_b [0:31];

    genvar i;
    generate
        for (i = 0; i < 32; i++) begin : copy
            // {p2, dhi, dlo, rdyhi, rdylo} = i
            wire [4:0] in = i;
            sahra_logic dut_a (
                .p2(in[4]), .dhi(in[3]), .dlo(in[2]), .rdyhi(in[1]), .rdylo(in[0]), .rstn(rstn_a),
                .selp(out_a[i][7]), .selpb(out_a[i][6]), .selz(out_a[i][5]), .selzb(out_a[i][4]),
                .seln(out_a[i][3]), .selnb(out_a[i][2]), .code1(out_a[i][1]), .code0(out_a[i][0]));
            sahra_logic dut_b (
                .p2(in[4]), .dhi(in[3]), .dlo(in[2]), .rdyhi(in[1]), .rdylo(in[0]), .rstn(rstn_b),
                .selp(out_b[i][7]), .selpb(out_b[i][6]), .selz(out_b[i][5]), .selzb(out_b[i][4]),
                .seln(out_b[i][3]), .selnb(out_b[i][2]), .code1(out_b[i][1]), .code0(out_b[i][0]));
        end
    endgenerate

    integer checks   = 0;
    integer unknowns = 0;
    integer failures = 0;
    logic   judge_a  = 0;
    logic   judge_b  = 0;
    string  names [0:7] = '{"code0", "code1", "selnb", "seln", "selzb", "selz", "selpb", "selp"};

    // Icarus 13's $isunknown returns 1 on known values, so each bit is
    // compared with 0 and 1 instead.
    function automatic logic unknown_bit(input logic b);
        return (b !== 1'b0) && (b !== 1'b1);
    endfunction

    task automatic sample(input string bank, input logic [7:0] out, input int which);
        for (int k = 0; k < 8; k++) begin
            checks++;
            if (unknown_bit(out[k])) begin
                unknowns++;
                if (unknowns <= 20)
                    $display("UNKNOWN t=%0.1f ns: bank %s, inputs {p2,dhi,dlo,rdyhi,rdylo}=%b, %s = %b",
                             $realtime, bank, which[4:0], names[k], out[k]);
            end
        end
    endtask

    always #0.1 begin
        for (int j = 0; j < 32; j++) begin
            if (judge_a) sample("A", out_a[j], j);
            if (judge_b) sample("B", out_b[j], j);
        end
    end

    initial begin
        rstn_a = 0;                 // asserted from time 0
        rstn_b = 1;
        #0.05 judge_a = 1;
        #4.95 rstn_b = 0;           // asserted at 5 ns
        #0.05 judge_b = 1;
        #4.95 rstn_a = 1; rstn_b = 1;
        #10;
        // code after the release
        for (int j = 0; j < 32; j++) begin
            checks += 2;
            if (out_a[j][1:0] !== 2'b00 || out_b[j][1:0] !== 2'b00) begin
                failures++;
                $display("FAIL: inputs %b, code %b (A) %b (B) after the release, expected 00",
                         j[4:0], out_a[j][1:0], out_b[j][1:0]);
            end
        end
        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns + failures);
        $finish;
    end

endmodule
