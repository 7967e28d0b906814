// megring_dsp fed from a file of sampled taps and counter bits, one clock a line.
`timescale 1ns/1ps

module dsp_samples_tb;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic [14:0]        qp = '0, qn = '0;
    logic [1:0]         ap = '0, bp = '0, an = '0, bn = '0;
    logic signed [7:0]  step;
    logic signed [15:0] data;
    logic               valid, over;
    integer             samples, outputs, fields, edge_count;
    integer             tap_p, tap_n, count_ap, count_bp, count_an, count_bn;
    string              samples_path, outputs_path;

    megring_dsp dut (.*);

    always #10 clk = ~clk;

    // The sampler outputs change just after each rising edge, and rst_n rises between edges
    initial begin
        if (!$value$plusargs("samples=%s", samples_path) || !$value$plusargs("outputs=%s", outputs_path))
            $fatal(1, "give +samples=FILE and +outputs=FILE");
        samples = $fopen(samples_path, "r");
        outputs = $fopen(outputs_path, "w");
        if (samples == 0 || outputs == 0)
            $fatal(1, "can't open the sample or output file");
        #15 rst_n = 1'b1;
        edge_count = 0;
        forever begin
            @(posedge clk);
            #0.3;
            $fdisplay(outputs, "%0d %0d %0d", edge_count, step, data);
            edge_count = edge_count + 1;
            fields = $fscanf(samples, "%d %d %d %d %d %d\n", tap_p, tap_n, count_ap, count_bp, count_an, count_bn);
            if (fields != 6)
                break;
            qp = tap_p;
            qn = tap_n;
            ap = count_ap;
            bp = count_bp;
            an = count_an;
            bn = count_bn;
        end
        $fclose(outputs);
        $finish;
    end

endmodule
