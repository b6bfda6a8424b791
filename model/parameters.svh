// Run-time parameters of the real-number model, shared by its blocks.
// A parameter file (+params=FILE) holds one "name value" pair a line. A name
// missing from the file, or a run without the file, keeps the ideal value.

function automatic real model_parameter(input string name, input real ideal);
    string path, key;
    real value;
    integer file, status;

    model_parameter = ideal;
    if ($value$plusargs("params=%s", path)) begin
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open parameter file %s", path);
        while (!$feof(file)) begin
            status = $fscanf(file, "%s %f\n", key, value);
            if (status == 2 && key == name) model_parameter = value;
        end
        $fclose(file);
        // The bench checks this list against the file, so no name is lost to a typo.
        $display("model: parameter %s = %g", name, model_parameter);
    end
endfunction

// noise and mismatch draws are off unless asked for
function automatic logic model_enabled(input string name);
    model_enabled = $test$plusargs(name);
endfunction

function automatic integer model_seed(input integer offset);
    integer seed;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    model_seed = 7919 * seed + offset;
endfunction

// one standard normal draw, to a millionth
`ifndef STANDARD_NORMAL
`define STANDARD_NORMAL(seed) ($dist_normal(seed, 0, 1000000) / 1.0e6)
`endif
