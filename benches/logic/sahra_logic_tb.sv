// =====================================================================
//  sahra_logic_tb.sv -- self-checking testbench of sahra_logic
// =====================================================================
// The reference model works from the code d of the decision rather than
// from the RTL's gates, and keeps its register at the edges that the
// testbench drives itself.

`timescale 1ns / 1ps

module sahra_logic_tb;

    logic p2, dhi, dlo, rdyhi, rdylo, rstn;
    wire  selp, selpb, selz, selzb, seln, selnb, code1, code0;

    sahra_logic dut (
        .p2(p2), .dhi(dhi), .dlo(dlo), .rdyhi(rdyhi), .rdylo(rdylo), .rstn(rstn),
        .selp(selp), .selpb(selpb), .selz(selz), .selzb(selzb),
        .seln(seln), .selnb(selnb), .code1(code1), .code0(code0)
    );

    integer checks   = 0;
    integer failures = 0;
    logic [1:0] expected_code;   // code register of the reference model
    logic       sampling_on = 0;

    // ---------------------------------------------------------------------
    //  Reference model
    // ---------------------------------------------------------------------
    // d + 1, dhi alone gives 2
    function automatic logic [1:0] code_of(input logic hi, input logic lo);
        if (hi)      return 2'd2;
        else if (lo) return 2'd1;
        else         return 2'd0;
    endfunction

    // {selp, selz, seln}
    function automatic logic [2:0] selects_of(input logic hold, input logic hi, input logic lo,
                                              input logic ready_hi, input logic ready_lo);
        if (!(hold && ready_hi && ready_lo)) return 3'b000;
        case (code_of(hi, lo))
            2'd2:    return 3'b100;
            2'd1:    return 3'b010;
            default: return 3'b001;
        endcase
    endfunction

    // Icarus 13's $isunknown returns 1 on known values, so the XOR
    // reduction, which is x if any bit is x or z, is used instead.
    function automatic logic has_unknown(input logic [7:0] value);
        return (^value) === 1'bx;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)  // the first 20 are printed, all are counted
            $display("FAIL t=%0.3f ns: %s (p2=%b dhi=%b dlo=%b rdyhi=%b rdylo=%b rstn=%b | sel p/z/n=%b%b%b pb/zb/nb=%b%b%b code=%b%b, expected code %b)",
                     $realtime, what, p2, dhi, dlo, rdyhi, rdylo, rstn,
                     selp, selz, seln, selpb, selzb, selnb, code1, code0, expected_code);
    endtask

    // all outputs against the reference
    task automatic check(input string where);
        logic [2:0] expected;
        expected = selects_of(p2, dhi, dlo, rdyhi, rdylo);
        checks++;
        if (has_unknown({selp, selpb, selz, selzb, seln, selnb, code1, code0}))
            fail({where, ": an output is x or z"});
        else begin
            if ({selp, selz, seln} !== expected)
                fail($sformatf("%s: selects p/z/n %b%b%b, expected %b", where, selp, selz, seln, expected));
            if ({selpb, selzb, selnb} !== ~expected)
                fail($sformatf("%s: complements pb/zb/nb %b%b%b, expected %b", where, selpb, selzb, selnb, ~expected));
            if ({code1, code0} !== expected_code)
                fail($sformatf("%s: code %b%b, expected %b", where, code1, code0, expected_code));
        end
    endtask

    // one select at most, complements inverse
    task automatic check_invariants();
        checks++;
        if (has_unknown({2'b00, selp, selpb, selz, selzb, seln, selnb}))
            fail("a select is x or z");
        if ((selp + selz + seln) > 1)
            fail("two selects high together");
        if (selpb !== ~selp || selzb !== ~selz || selnb !== ~seln)
            fail("a complement is not the inverse of its select");
    endtask

    always #0.05 if (sampling_on) check_invariants();

    // ---------------------------------------------------------------------
    //  Drivers with the reference register
    // ---------------------------------------------------------------------
    task automatic drive_rstn(input logic value);
        rstn = value;
        if (!value) expected_code = 2'd0;
    endtask

    task automatic drive_p2(input logic value);
        if (p2 === 1'b1 && value === 1'b0 && rstn === 1'b1)
            expected_code = code_of(dhi, dlo);
        p2 = value;
    endtask

    // data first, then rstn, then p2, to keep edges apart
    task automatic go_to(input logic [5:0] inputs);
        {dhi, dlo, rdyhi, rdylo} = inputs[4:1];
        #1 check("data inputs changed");
        drive_rstn(inputs[0]);
        #1 check("rstn changed");
        drive_p2(inputs[5]);
        #1 check("p2 changed");
    endtask

    // ---------------------------------------------------------------------
    //  One conversion, 100 ns from clk rise
    // ---------------------------------------------------------------------
    // Event times follow the timing table of SAHRA Residue Stage
    // Architecture, section 3. The decision (ready_at after compclk rise)
    // may come before or after p2 rises, and ready may fall before or
    // after p2 falls.
    task automatic conversion(input logic [1:0] code, input real ready_at, input logic late_ready_fall,
                              input logic hi_first);
        real t0;
        t0 = $realtime;
        #0.5;                                   // compclk rises
        #(ready_at > 0.7 ? 0.7 : ready_at);
        if (ready_at <= 0.7) begin              // decision before p2 rises
            {dhi, dlo} = (code == 2) ? 2'b11 : (code == 1) ? 2'b01 : 2'b00;
            if (hi_first) begin rdyhi = 1; #0.05 rdylo = 1; end
            else          begin rdylo = 1; #0.05 rdyhi = 1; end
            #(0.7 - ready_at - 0.05);
            #0.0 check("decision before p2");
            drive_p2(1);                        // p2 rises at 1.2 ns
            #0.1 check("p2 risen after the decision");
        end else begin                          // decision after p2 rises
            drive_p2(1);
            #0.1 check("p2 risen before the decision");
            #(ready_at - 0.8);
            {dhi, dlo} = (code == 2) ? 2'b11 : (code == 1) ? 2'b01 : 2'b00;
            if (hi_first) begin rdyhi = 1; #0.05 check("one comparator ready"); rdylo = 1; end
            else          begin rdylo = 1; #0.05 check("one comparator ready"); rdyhi = 1; end
            #0.05 check("both comparators ready");
        end
        // selects valid by p2 + 1.5 ns, held through the hold
        #(t0 + 2.7 - $realtime) check("selects at p2 + 1.5 ns");
        if ({selp, selz, seln} !== ((code == 2) ? 3'b100 : (code == 1) ? 3'b010 : 3'b001))
            fail($sformatf("select of code %0d not on at p2 + 1.5 ns", code));
        #(t0 + 40.0 - $realtime) check("selects at the settling instant");
        if (!late_ready_fall) begin
            #(t0 + 50.0 - $realtime);
            rdyhi = 0; rdylo = 0;               // comparators reset at clk fall
            #0.1 check("ready fallen before p2");
            #(t0 + 50.7 - $realtime);
            drive_p2(0);                        // register takes the decision
        end else begin
            #(t0 + 50.7 - $realtime);
            drive_p2(0);
            #0.1 check("p2 fallen before ready");
            rdyhi = 0; rdylo = 0;
        end
        #(t0 + 51.7 - $realtime) check("code at p2 fall + 1 ns");
        if (rstn === 1'b1 && {code1, code0} !== code)
            fail($sformatf("code register %b%b 1 ns after p2 fall, expected %b", code1, code0, code));
        #(t0 + 100.0 - $realtime);
    endtask

    // ---------------------------------------------------------------------
    //  Stimulus
    // ---------------------------------------------------------------------
    logic [1:0] codes [0:11] = '{2'd2, 2'd0, 2'd1, 2'd1, 2'd0, 2'd2, 2'd2, 2'd1, 2'd0, 2'd0, 2'd2, 2'd1};
    logic [1:0] held;

    initial begin
        // every combination from every combination
        {p2, dhi, dlo, rdyhi, rdylo} = 5'b0;
        drive_rstn(0);
        #1 check("start, rstn low");
        sampling_on = 1;
        for (int a = 0; a < 64; a++)
            for (int b = 0; b < 64; b++) begin
                go_to(a[5:0]);
                go_to(b[5:0]);
            end
        sampling_on = 0;

        // conversions
        {p2, dhi, dlo, rdyhi, rdylo} = 5'b0;
        drive_rstn(0);                          // rstn low for the first 20 ns
        #1 check("conversions start, rstn low");
        sampling_on = 1;
        #19 drive_rstn(1);
        #1 check("rstn released, no p2 fall yet");
        #(100 - 21);
        for (int k = 0; k < 12; k++)
            conversion(codes[k], (k % 3 == 0) ? 1.0 : 0.4, k % 4 == 3, k % 2 == 0);

        // reset with p2 low
        held = {code1, code0};
        if (held === 2'd0) fail("the last code of the sequence is 00, the reset shows nothing");
        #20 drive_rstn(0);
        #0.1 check("rstn low with p2 low clears the code");
        #10 drive_rstn(1);
        #1 check("rstn released with p2 low");
        #(100 - 31.1);
        conversion(2'd2, 0.4, 0, 1);            // captures again
        #10 check("code after the reset is captured again");

        // reset over a p2 fall
        fork
            conversion(2'd1, 0.4, 0, 1);
            begin #30 drive_rstn(0); #0.1 check("rstn low in the hold clears the code");
                  #30 drive_rstn(1); #0.1 check("rstn released after p2 fall"); end
        join
        if ({code1, code0} !== 2'd0)
            fail("a p2 fall while rstn was low loaded the register");
        conversion(2'd0, 0.4, 0, 0);
        conversion(2'd1, 0.4, 1, 1);
        sampling_on = 0;

        $display("tb_checks = %0d", checks);
        $display("tb_failures = %0d", failures);
        $finish;
    end

endmodule
