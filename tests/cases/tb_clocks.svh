// tb_clocks.svh: included inside the module of a bench that runs the logic
// around the analog model with both clocks (reset_tb, noreset_tb,
// strobe_clr_tb, power_tb): the forwarded clock clk_in, whole cycles of period tper
// (ps, 4.0 GHz unless the bench sets it) while running = 1, so that it
// stops after a falling edge; clk_hk at 100 MHz; rst_n, driven by the bench
// (unknown until it does); the register bus idle (reg_we, reg_addr,
// reg_wdata) and judge = 0 (no select judged), which the bench may drive;
// the task ref_lost_and_back (below).
logic clk_in = 1'b0;
logic clk_hk = 1'b0;
logic rst_n;
real  tper = 250.0;
bit   running = 0;

always #5000 clk_hk = ~clk_hk;

initial begin
    forever begin
        wait (running);
        while (running) begin
            clk_in = 1'b1;
            #(tper / 2.0);
            clk_in = 1'b0;
            #(tper / 2.0);
        end
    end
end

logic       reg_we = 1'b0, judge = 1'b0;
logic [3:0] reg_addr = 4'd0;
logic [7:0] reg_wdata = 8'd0;

// ref_lost_and_back: the reference valid for 1.5 us (calibration, lock), stopped for 200 ns
// (loss of reference: clk_log stopped, clk_hk running), back for 1 us
// (relock)
task automatic ref_lost_and_back;
    running = 1;
    #1500000;
    running = 0;
    #200000;
    running = 1;
    #1000000;
endtask
