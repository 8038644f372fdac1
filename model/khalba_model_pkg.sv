// ------------------------------------------------------------------------------
// khalba_model_pkg.sv  --  shared constants and parameter lookup
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

package khalba_model_pkg;

    // Analog time step and the chain's sub-steps within it. One is enough,
    // because the DAC's mean current over a step places its edge: a DAC
    // shift of 0.25 ns moves the tt driver output by 0.25 ns within 5 ps.
    localparam real STEP_NS    = 1.0;
    localparam real STEP_S     = STEP_NS * 1e-9;
    localparam int  SUBSTEPS   = 1;
    localparam real SUBSTEP_NS = STEP_NS / SUBSTEPS;
    localparam real SUBSTEP_S  = STEP_S / SUBSTEPS;

    // value of one `name value` line of the block-run file given by +params;
    // lines that start with # are comments
    function automatic real lookup(input string name);
        string path;
        string line;
        string key;
        real   value;
        int    file;
        int    count;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "model: no +params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open %s", path);
        while (!$feof(file)) begin
            line = "";
            count = $fgets(line, file);
            if (count == 0 || line.len() == 0 || line[0] == "#") continue;
            count = $sscanf(line, "%s %f", key, value);
            if (count == 2 && key == name) begin
                $fclose(file);
                return value;
            end
        end
        $fclose(file);
        $fatal(1, "model: %s missing from %s", name, path);
        return 0.0;
    endfunction

    // plusarg override of a real, or the default
    function automatic real override(input string format, input real default_value);
        real value;

        if ($value$plusargs(format, value)) return value;
        return default_value;
    endfunction

    // sub-steps of step_s that keep the update of poles a, b, c stable and
    // accurate
    function automatic int substeps(input real a_s, input real b_s2, input real c_s, input real step_s);
        real fastest;

        fastest = (b_s2 > 0.0) ? $sqrt(b_s2) : a_s;
        if (b_s2 > 0.0 && a_s > 0.0 && b_s2 / a_s < fastest) fastest = b_s2 / a_s;
        if (c_s > 0.0 && c_s < fastest) fastest = c_s;
        if (fastest <= 0.0) return 1;
        return int'($ceil(step_s / (0.1 * fastest)));
    endfunction

endpackage
