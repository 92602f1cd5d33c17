// ============================================================================
// pisfe_params.sv    parameter files of the real-number models
// ============================================================================

`timescale 1ns / 1ps

package pisfe_params;

    function automatic bit finite(input real value);
        return value == value && value < 1.0e30 && value > -1.0e30;
    endfunction

    // a within 1 % of b
    function automatic bit near(input real a, input real b);
        return (a - b) <= 0.01 * b && (b - a) <= 0.01 * b;
    endfunction

    // ------------------------------------------------------------------------
    // Loader
    // ------------------------------------------------------------------------

    // Reads the file named by +<option>=FILE, or else by fallback, into values
    // in the order of names. Any line that is not one known name and one
    // finite number, and any name given twice or not at all, ends the run.
    task automatic load(input string block, input string option, input string fallback,
                        input string names[], output string path, output real values[]);
        string line, name;
        /* verilator lint_off UNUSEDSIGNAL */
        string extra;
        /* verilator lint_on UNUSEDSIGNAL */
        int    handle, index, fields, number;
        real   value;
        bit    seen[];

        path = fallback;
        void'($value$plusargs({option, "=%s"}, path));
        if (path == "")
            $fatal(1, "%s: no parameter file (+%s=FILE)", block, option);
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "%s: cannot open %s", block, path);

        values = new[names.size()];
        seen   = new[names.size()];
        number = 0;
        while ($fgets(line, handle) != 0) begin
            number++;
            name = "";
            extra = "";
            fields = $sscanf(line, "%s %e", name, value);
            if (fields <= 0 || name.substr(0, 0) == "#") continue;
            if (fields != 2 || $sscanf(line, "%s %e %s", name, value, extra) == 3)
                $fatal(1, "%s: %s line %0d is not 'name value'", block, path, number);
            index = -1;
            foreach (names[i])
                if (names[i] == name) index = i;
            if (index < 0)
                $fatal(1, "%s: %s line %0d: unknown parameter %s", block, path, number, name);
            if (seen[index])
                $fatal(1, "%s: %s line %0d: %s given twice", block, path, number, name);
            if (!finite(value))
                $fatal(1, "%s: %s line %0d: %s is not finite", block, path, number, name);
            values[index] = value;
            seen[index] = 1;
        end
        $fclose(handle);

        foreach (names[i])
            if (!seen[i]) $fatal(1, "%s: %s lacks %s", block, path, names[i]);
    endtask

endpackage
