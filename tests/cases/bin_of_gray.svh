// bin_of_gray.svh: included inside the logic's Icarus benches (ctrl_tb,
// ctrl_preset_tb, track_preset_tb, insert_preset_tb). The multiplexer
// selects leave the logic
// Gray-ordered (mux16 decodes Gray): the tap index k is the b such that
// b ^ (b >> 1) is the pin code.
function automatic logic [3:0] bin_of_gray(input logic [3:0] g);
    bin_of_gray[3] = g[3];
    bin_of_gray[2] = g[3] ^ g[2];
    bin_of_gray[1] = g[3] ^ g[2] ^ g[1];
    bin_of_gray[0] = g[3] ^ g[2] ^ g[1] ^ g[0];
endfunction
