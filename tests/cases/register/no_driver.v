// one bit of a register held twice with a voter, and a tie cell outside it
module tmr_reg8 (clk, d, q, tie_high, tie_low);
    input clk;
    input [1:0] d;
    output [1:0] q;
    output tie_high, tie_low;

    /* the two copies of bit 1 */
    wire clock_n, data_n, master_q, master_q_n, slave_d, slave_d_n, q_a, q_n_a;
    wire q_b;

    uxret_hv__inv_1 clock (.A(clk), .Y(clock_n));
    uxret_hv__inv_1 data (.A(d[1]), .Y(data_n));
    uxret_hv__dicelatch_1 master (.D(d[1]), .D_N(data_n), .GATE(clock_n),
        .Q(master_q), .Q_N(master_q_n));
    uxret_hv__inv_1 slave_d_inverter (.A(master_q_n), .Y(slave_d));
    uxret_hv__inv_1 slave_d_n_inverter (.A(master_q), .Y(slave_d_n));
    uxret_hv__dicelatch_1 slave (.D(slave_d), .D_N(slave_d_n), .GATE(clk), .Q(q_a), .Q_N());

    uxret_hv__maj3_1 vote (.A(q_a), .B(q_b), .C(q_a), .Y(q[1]));
    uxret_hv__conb_1 tie (.HI(tie_high), .LO(tie_low));
endmodule
