// Run-time parameter

// Read +KEY=VALUE as a finite real, or return the fallback when it is absent
function automatic real plusarg(input string key, input real fallback);
    string text, rest;
    real value;
    value = fallback;
    if ($value$plusargs({key, "=%s"}, text)) begin
        if ($sscanf(text, "%f%s", value, rest) != 1)
            $fatal(1, "%m: +%s=%s is not a number", key, text);
    end
    if (value != value || value > 1e300 || value < -1e300)
        $fatal(1, "%m: +%s is not finite", key);
    return value;
endfunction
