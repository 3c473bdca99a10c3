// tb_regs.svh: included inside the module of a bench that runs the logic
// around the analog model (logic_tb, power_tb): register access on clk_hk,
// through the signals of the bench's register bus (reg_we, reg_addr,
// reg_wdata) and the logic's read data rd_vec, each a clk_hk cycle from
// one falling edge to the next:
//   reg_write(addr, data)      one write
//   reg_read(addr, data)       the address set, the data read a cycle later
//   reg_read_fresh(addr, data) eight cycles first: registers 8..14 hold a
//                              snapshot that a crossing renews every few
//                              cycles
task automatic reg_write(input int addr, input int data);
    @(negedge clk_hk);
    reg_addr = 4'(addr); reg_wdata = 8'(data); reg_we = 1'b1;
    @(negedge clk_hk);
    reg_we = 1'b0;
endtask
task automatic reg_read(input int addr, output int data);
    @(negedge clk_hk);
    reg_addr = 4'(addr);
    @(negedge clk_hk);
    data = int'(rd_vec);
endtask
task automatic reg_read_fresh(input int addr, output int data);
    repeat (8) @(negedge clk_hk);
    reg_read(addr, data);
endtask
