// Sine conversion through the real-number model and megring_dsp.
`timescale 1ns/1ps

module model_tb;

    localparam real HALF_PERIOD  = 10.0;                          // ns, 50 MHz clock
    localparam real PI           = 3.14159265358979;
    localparam real VREF_V       = 0.7;
    localparam real TONE_HZ      = 131.0 / 4096.0 * 1.5625e6;
    localparam int  WORD_CLOCKS  = 32;
    localparam int  SETTLE_WORDS = 4;
    localparam int  RESET_CLOCKS = 4;
    localparam int  VALID_CLOCKS = 64 * 32;                       // longest wait for valid

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    real                vin = VREF_V, vref = VREF_V;
    real                amplitude_v = 0.089;             // -1 dBFS of 0.1 V
    real                offset_v = 0.0;
    logic [14:0]        qp, qn;
    logic [1:0]         ap, bp, an, bn;
    logic signed [7:0]  step;
    logic signed [15:0] data;
    logic               valid, over;

    megring_model model (
        .vin   (vin),
        .vref  (vref),
        .clk   (clk),
        .rst_n (rst_n),
        .qp    (qp),
        .qn    (qn),
        .ap    (ap),
        .bp    (bp),
        .an    (an),
        .bn    (bn)
    );

    megring_dsp dsp (
        .clk   (clk),
        .rst_n (rst_n),
        .qp    (qp),
        .qn    (qn),
        .ap    (ap),
        .bp    (bp),
        .an    (an),
        .bn    (bn),
        .step  (step),
        .data  (data),
        .valid (valid),
        .over  (over)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // TONE
    // vin moves half a period ahead of each clock edge to its value at that
    // edge, so the model never reads it in the same time step as it changes.
    initial begin
        void'($value$plusargs("megring_amplitude_v=%f", amplitude_v));
        void'($value$plusargs("megring_offset_v=%f", offset_v));
        #(HALF_PERIOD / 2.0);
        forever begin
            vin = VREF_V + offset_v + amplitude_v * $sin(2.0 * PI * TONE_HZ * ($realtime + HALF_PERIOD / 2.0) * 1e-9);
            #(HALF_PERIOD);
        end
    end

    // WORDS
    integer words = 4096;
    integer file, kept, waited;
    string  path;

    initial begin
        if (!$value$plusargs("megring_words=%s", path))
            $fatal(1, "model_tb: no +megring_words=FILE");
        void'($value$plusargs("megring_count=%d", words));
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "model_tb: cannot write %s", path);

        // The clock runs through reset, and rst_n rises on a falling edge.
        repeat (RESET_CLOCKS) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        // A word is taken on the falling edge after the rising edge that loads it.
        // The wait is bounded, because a ring whose sampled state stays within
        // 29 .. 2 or 14 .. 17 never learns its counter offset and valid stays low.
        for (waited = 0; valid !== 1'b1; waited++) begin
            if (waited == VALID_CLOCKS)
                $fatal(1, "model_tb: valid never rose in %0d clocks", VALID_CLOCKS);
            @(negedge clk);
        end
        repeat (SETTLE_WORDS * WORD_CLOCKS) @(negedge clk);
        for (kept = 0; kept < words; kept++) begin
            if ($isunknown(data))
                $fatal(1, "model_tb: unknown word %0d", kept);
            $fdisplay(file, "%0d", data);
            repeat (WORD_CLOCKS) @(negedge clk);
        end
        $fclose(file);
        $display("model tb complete: %0d words", kept);
        $finish;
    end

endmodule
