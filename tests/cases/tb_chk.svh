// tb_chk.svh: included inside the logic's Icarus benches (ctrl_tb,
// ctrl_preset_tb, track_preset_tb, insert_preset_tb, freq_tmo_tb): the pass
// and fail counts and chk, which counts a check as passed when got equals
// want (=== : an unknown never passes) and prints a FAIL line otherwise.
int n_pass = 0;
int n_fail = 0;
task automatic chk(input string what, input int got, input int want);
    if (got === want) n_pass++;
    else begin
        n_fail++;
        $display("FAIL %s: got %0d, want %0d (t = %0t)", what, got, want, $time);
    end
endtask
