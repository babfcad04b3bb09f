// Code and READY checks shared by the encoder and logic testbenches
// The including module declares code, READY, checks, failures, unknown_outputs and REPORTED.

// A flip at the top one of the code or just under it reads as the code below, a flip of one of the two
// zeros just above reads as the code above, and the majority of three removes any other flip.
function automatic int bubble_code(input int n, input int k);
    if (k == n || k == n - 1) return n - 1;
    if (k == n + 1 || k == n + 2) return n + 1;
    return n;
endfunction

task automatic check(input string what, input int expected_code, input bit expected_ready);
    checks++;
    if ((^{code, READY}) === 1'bx) begin
        unknown_outputs++;
        if (unknown_outputs + failures <= REPORTED)
            $display("%t %s: unknown output D=%b READY=%b", $time, what, code, READY);
    end else if (code != expected_code || READY != expected_ready) begin
        failures++;
        if (unknown_outputs + failures <= REPORTED)
            $display("%t %s: D=%0d READY=%b, expected D=%0d READY=%b", $time, what, code, READY,
                     expected_code, expected_ready);
    end
endtask
