// Reference model of the code mapping, written from the architecture's code-mapping table.

package mapper_ref;

    localparam int SECTIONS = 4;
    localparam int CELLS = 8;

    // Active cells of section s: code + 1 cells, filled from S3 down to S0
    function automatic int cells_in(input int code, input int s);
        int left, taken;
        left = code + 1;
        for (int t = SECTIONS - 1; t >= s; t--) begin
            taken = (left > CELLS) ? CELLS : left;
            if (t == s) return taken;
            left -= taken;
        end
        return 0;
    endfunction

    // {OFF, EN} of a code: cell 0 has no enable, cell k of section s is EN[7*s + k - 1]
    function automatic logic [31:0] outputs(input int code);
        logic [3:0] off;
        logic [27:0] en;
        off = '0;
        en = '0;
        for (int s = 0; s < SECTIONS; s++) begin
            off[s] = (cells_in(code, s) == 0);
            for (int k = 1; k < CELLS; k++)
                en[(CELLS - 1) * s + k - 1] = (k < cells_in(code, s));
        end
        return {off, en};
    endfunction

    // A legal output state: every bit known, S3 never off, sections off from S0 upward, no enabled
    // cell in an off section, enabled cells contiguous from cell 1, a section above a running one full
    function automatic bit consistent(input logic [3:0] off, input logic [27:0] en);
        logic [6:0] cells;
        if ($isunknown({off, en})) return 0;
        if (off[3]) return 0;
        for (int s = 0; s < SECTIONS; s++) begin
            cells = en[(CELLS - 1) * s +: (CELLS - 1)];
            if (off[s] && cells != '0) return 0;
            if ((cells & (cells + 7'd1)) != '0) return 0;
            if (s > 0 && !off[s - 1] && (off[s] || cells != '1)) return 0;
        end
        return 1;
    endfunction

endpackage
