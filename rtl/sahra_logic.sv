// =====================================================================
//  sahra_logic.sv -- DAC select decode and output code register
// =====================================================================

module sahra_logic (
    input  logic p2,
    input  logic dhi,
    input  logic dlo,
    input  logic rdyhi,
    input  logic rdylo,
    input  logic rstn,
    output logic selp,
    output logic selpb,
    output logic selz,
    output logic selzb,
    output logic seln,
    output logic selnb,
    output logic code1,
    output logic code0
);

    // code blocks, low once both comparators have decided on the code
    // The blocks are active low, which keeps each select two gates from
    // the decisions at the slow corner.
    logic ready;
    logic block_p, block_z, block_n;

    assign ready   = rdyhi & rdylo;
    assign block_p = ~(ready &  dhi);
    assign block_z = ~(ready & ~dhi &  dlo);
    assign block_n = ~(ready & ~dhi & ~dlo);

    // selects, gated by the hold phase
    // Each select pair is a module that synthesis keeps whole, so p2
    // enters the last gate and the selects fall one gate after p2.
    sahra_select select_p (.hold(p2), .block(block_p), .select(selp), .select_n(selpb));
    sahra_select select_z (.hold(p2), .block(block_z), .select(selz), .select_n(selzb));
    sahra_select select_n (.hold(p2), .block(block_n), .select(seln), .select_n(selnb));

    // code register, d + 1, loaded at p2 fall
    // The register clocks on its own inverted copy of p2, from a module
    // that synthesis keeps whole, so the clock tree is built behind the
    // inverter and never buffers p2 ahead of the selects. dhi high with
    // dlo low never occurs, so dhi alone gives code 10.
    logic p2_fall;

    sahra_invert register_clock (.clock(p2), .clock_n(p2_fall));

    always_ff @(posedge p2_fall or negedge rstn) begin
        if (!rstn) begin
            code1 <= 1'b0;
            code0 <= 1'b0;
        end else begin
            code1 <= dhi;
            code0 <= ~dhi & dlo;
        end
    end

endmodule

// =====================================================================
//  sahra_select -- one DAC select and its complement
// =====================================================================

(* keep_hierarchy *)
module sahra_select (
    input  logic hold,
    input  logic block,
    output logic select,
    output logic select_n
);

    assign select   =   hold & ~block;
    assign select_n = ~(hold & ~block);

endmodule

// =====================================================================
//  sahra_invert -- clock inverter of the code register
// =====================================================================

(* keep_hierarchy *)
module sahra_invert (
    input  logic clock,
    output logic clock_n
);

    assign clock_n = ~clock;

endmodule
