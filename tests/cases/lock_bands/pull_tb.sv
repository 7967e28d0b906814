// Model alone at one vd, printing each ring's phase at every rising clock edge.
`timescale 1ns/1ps

module pull_tb;
    real vin, vref, vd;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [14:0] qp, qn;
    integer clocks = 400;

    megring_model model (.vin(vin), .vref(vref), .clk(clk), .rst_n(rst_n), .qp(qp), .qn(qn));

    always #10 clk = ~clk;

    initial begin
        vd = 0.0;
        void'($value$plusargs("vd=%f", vd));
        void'($value$plusargs("clocks=%d", clocks));
        vref = 0.7;
        vin = 0.7 + vd;
        #25 rst_n = 1'b1;
        repeat (clocks) begin
            @(posedge clk);
            #1 $display("%.12e %.12e", model.sampled_phase_p, model.sampled_phase_n);
        end
        $finish;
    end
endmodule
