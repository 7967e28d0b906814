// Real-number model of Megring's front end, rings, cycle counters and samplers.
`timescale 1ns/1ps

module megring_model (
    input  real          vin,
    input  real          vref,
    input  logic         clk,
    input  logic         rst_n,
    output logic [14:0]  qp,
    output logic [14:0]  qn,
    output logic [1:0]   ap,                     // sampled Johnson bits {x1, x0} of counters A and B
    output logic [1:0]   bp,
    output logic [1:0]   an,
    output logic [1:0]   bn
);

    localparam int  STATES      = 30;
    localparam real CLOCK_TO_Q  = 0.3;           // ns
    localparam int  FLICKER_POLES = 13;          // two a decade, 10 Hz to 10 MHz
    localparam real POLE_SPACING  = 1.1512925465; // ln(10) / 2

    // PARAMETERS
    // Each ring's frequency is a cubic in vd = vin - vref. The values here are
    // the plan's typical part until load_parameters or the bench sets them.
    real idle_p_hz     = 100e6;
    real gain_p_hz_v   = 67.5e6;
    real curve2_p_hz_v2 = 0.0;
    real curve3_p_hz_v3 = 0.0;
    real idle_n_hz     = 100e6;
    real gain_n_hz_v   = -67.5e6;
    real curve2_n_hz_v2 = 0.0;
    real curve3_n_hz_v3 = 0.0;
    real kappa2_p_s    = 0.0;                    // white-FM jitter, timing variance per second
    real kappa2_n_s    = 0.0;
    real white_v2_hz   = 0.0;                    // input-referred, one-sided
    real flicker_v2    = 0.0;                    // input-referred 1/f, S(f) = flicker_v2 / f
    integer seed       = 1;

    // RAIL TABLE
    // Points of each ring's frequency out to the rails, taking over from the
    // cubic outside cubic_low_v .. cubic_high_v. Empty means the cubic alone.
    real rail_vd_v [$];
    real rail_p_hz [$];
    real rail_n_hz [$];
    real cubic_low_v   = -0.1;
    real cubic_high_v  = 0.1;

    // RESET AND COUNTERS
    // The transistor rings park with node 0 high, in state 15. Each counter
    // output moves about one state after its tap 0 edge, its own clock-to-Q.
    real park_phase    = 15.5;                   // states
    bit  drop_first_b  = 1'b0;                   // B misses its first edge on reset recovery
    real counter_lag_states = 1.0;

    // STATE
    real phase_p, phase_n;                       // unwrapped, in states
    real sampled_phase_p, sampled_phase_n;       // at the last rising edge
    real vd_noise;
    real flicker [0:FLICKER_POLES-1];
    real last_time_s, last_freq_p, last_freq_n;
    bit  running;

    // FREQUENCIES
    function automatic real cubic_p_hz(input real vd);
        return idle_p_hz + vd * (gain_p_hz_v + vd * (curve2_p_hz_v2 + vd * curve3_p_hz_v3));
    endfunction

    function automatic real cubic_n_hz(input real vd);
        return idle_n_hz + vd * (gain_n_hz_v + vd * (curve2_n_hz_v2 + vd * curve3_n_hz_v3));
    endfunction

    // Linear between points, flat beyond the table's ends
    function automatic real rail_hz(input bit ring_n, input real vd);
        int  last;
        real share;
        last = rail_vd_v.size() - 1;
        if (vd <= rail_vd_v[0])
            return ring_n ? rail_n_hz[0] : rail_p_hz[0];
        if (vd >= rail_vd_v[last])
            return ring_n ? rail_n_hz[last] : rail_p_hz[last];
        for (int point = 1; point < last; point++)
            if (vd < rail_vd_v[point]) begin
                last = point;
                break;
            end
        share = (vd - rail_vd_v[last - 1]) / (rail_vd_v[last] - rail_vd_v[last - 1]);
        return ring_n ? rail_n_hz[last - 1] + share * (rail_n_hz[last] - rail_n_hz[last - 1])
                      : rail_p_hz[last - 1] + share * (rail_p_hz[last] - rail_p_hz[last - 1]);
    endfunction

    // Outside its bounds the cubic hands over to the table, shifted to meet it
    function automatic real ring_p_hz(input real vd);
        if (rail_vd_v.size() == 0 || (vd >= cubic_low_v && vd <= cubic_high_v))
            return cubic_p_hz(vd);
        if (vd < cubic_low_v)
            return cubic_p_hz(cubic_low_v) + rail_hz(1'b0, vd) - rail_hz(1'b0, cubic_low_v);
        return cubic_p_hz(cubic_high_v) + rail_hz(1'b0, vd) - rail_hz(1'b0, cubic_high_v);
    endfunction

    function automatic real ring_n_hz(input real vd);
        if (rail_vd_v.size() == 0 || (vd >= cubic_low_v && vd <= cubic_high_v))
            return cubic_n_hz(vd);
        if (vd < cubic_low_v)
            return cubic_n_hz(cubic_low_v) + rail_hz(1'b1, vd) - rail_hz(1'b1, cubic_low_v);
        return cubic_n_hz(cubic_high_v) + rail_hz(1'b1, vd) - rail_hz(1'b1, cubic_high_v);
    endfunction

    task automatic check_rail_table(input string source);
        if (rail_p_hz.size() != rail_vd_v.size() || rail_n_hz.size() != rail_vd_v.size())
            $fatal(1, "megring_model: rail table in %s has %0d rail_vd_v, %0d rail_p_hz and %0d rail_n_hz",
                   source, rail_vd_v.size(), rail_p_hz.size(), rail_n_hz.size());
        if (rail_vd_v.size() == 1)
            $fatal(1, "megring_model: rail table in %s has a single point", source);
        for (int point = 1; point < rail_vd_v.size(); point++)
            if (rail_vd_v[point] <= rail_vd_v[point - 1])
                $fatal(1, "megring_model: rail_vd_v in %s does not increase at point %0d", source, point);
        if (cubic_low_v >= cubic_high_v)
            $fatal(1, "megring_model: cubic_low_v is not below cubic_high_v in %s", source);
    endtask

    // SEEDED GAUSSIAN
    function automatic real uniform_open();
        return (real'($unsigned($random(seed))) + 1.0) / 4294967297.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform_open())) * $cos(2.0 * 3.14159265358979 * uniform_open());
    endfunction

    // PULL
    // The clock edges pull each ring's frequency with its phase at the last
    // rising edge, in its first and fifteenth harmonics. Zero leaves the
    // rings free.
    real pull1_p_hz    = 0.0;
    real pull1_p_rad   = 0.0;
    real pull15_p_hz   = 0.0;
    real pull15_p_rad  = 0.0;
    real pull1_n_hz    = 0.0;
    real pull1_n_rad   = 0.0;
    real pull15_n_hz   = 0.0;
    real pull15_n_rad  = 0.0;

    function automatic real pull_hz(input real sampled_phase, input real first_hz, input real first_rad,
                                    input real fifteenth_hz, input real fifteenth_rad);
        real theta;
        theta = sampled_phase / STATES;
        theta = theta - $floor(theta);
        return first_hz * $cos(2.0 * 3.14159265358979 * theta + first_rad)
             + fifteenth_hz * $cos(2.0 * 3.14159265358979 * 15.0 * theta + fifteenth_rad);
    endfunction

    // TAP WORD
    // State s holds ones on taps 0 .. s-1 while the ring fills and on taps
    // s-15 .. 14 while it empties. The odd taps are inverted stage outputs.
    function automatic int state_of(input real phase);
        longint state;
        state = longint'($floor(phase)) % STATES;
        return (state < 0) ? int'(state) + STATES : int'(state);
    endfunction

    function automatic logic [14:0] taps_of(input real phase);
        int state;
        logic [14:0] level;
        state = state_of(phase);
        for (int tap = 0; tap < 15; tap++)
            level[tap] = ((state - tap - 1 + STATES) % STATES) < 15;
        return level ^ 15'h2aaa;
    endfunction

    // COUNTER BITS
    // Edges of tap 0 passed since the ring left its park, each seen
    // counter_lag_states late
    function automatic longint edges_passed(input real phase, input real edge_state);
        longint passed;
        passed = longint'($floor((phase - counter_lag_states - edge_state) / STATES))
               - longint'($floor((park_phase - edge_state) / STATES));
        return (passed < 0) ? 0 : passed;
    endfunction

    function automatic logic [1:0] johnson(input longint count);
        case (count % 4)
            0:       return 2'b00;
            1:       return 2'b01;
            2:       return 2'b11;
            default: return 2'b10;
        endcase
    endfunction

    function automatic logic [1:0] counter_a_of(input real phase);
        return johnson(edges_passed(phase, 1.0));
    endfunction

    function automatic logic [1:0] counter_b_of(input real phase);
        longint count;
        count = edges_passed(phase, 16.0);
        if (drop_first_b && count > 0)
            count--;
        return johnson(count);
    endfunction

    // PARAMETER FILE
    // One "name value" pair a line, and lines starting with '#' are comments.
    // An unknown name or an unreadable line stops the run.
    task automatic load_parameters(input string path);
        integer file, fields, character;
        string  name;
        real    value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "megring_model: cannot open %s", path);
        forever begin
            character = $fgetc(file);
            if (character == -1)
                break;
            if (character == "#") begin
                while (character != "\n" && character != -1)
                    character = $fgetc(file);
                continue;
            end
            void'($ungetc(character, file));
            fields = $fscanf(file, "%s %f\n", name, value);
            if (fields != 2)
                $fatal(1, "megring_model: unreadable line in %s", path);
            // Icarus cannot take a case statement on a string, so the names are
            // compared one by one.
            if (name == "idle_p_hz")           idle_p_hz = value;
            else if (name == "gain_p_hz_v")    gain_p_hz_v = value;
            else if (name == "curve2_p_hz_v2") curve2_p_hz_v2 = value;
            else if (name == "curve3_p_hz_v3") curve3_p_hz_v3 = value;
            else if (name == "idle_n_hz")      idle_n_hz = value;
            else if (name == "gain_n_hz_v")    gain_n_hz_v = value;
            else if (name == "curve2_n_hz_v2") curve2_n_hz_v2 = value;
            else if (name == "curve3_n_hz_v3") curve3_n_hz_v3 = value;
            else if (name == "rail_vd_v")      rail_vd_v.push_back(value);
            else if (name == "rail_p_hz")      rail_p_hz.push_back(value);
            else if (name == "rail_n_hz")      rail_n_hz.push_back(value);
            else if (name == "cubic_low_v")    cubic_low_v = value;
            else if (name == "cubic_high_v")   cubic_high_v = value;
            else if (name == "kappa2_p_s")     kappa2_p_s = value;
            else if (name == "kappa2_n_s")     kappa2_n_s = value;
            else if (name == "white_v2_hz")    white_v2_hz = value;
            else if (name == "flicker_v2")     flicker_v2 = value;
            else if (name == "pull1_p_hz")     pull1_p_hz = value;
            else if (name == "pull1_p_rad")    pull1_p_rad = value;
            else if (name == "pull15_p_hz")    pull15_p_hz = value;
            else if (name == "pull15_p_rad")   pull15_p_rad = value;
            else if (name == "pull1_n_hz")     pull1_n_hz = value;
            else if (name == "pull1_n_rad")    pull1_n_rad = value;
            else if (name == "pull15_n_hz")    pull15_n_hz = value;
            else if (name == "pull15_n_rad")   pull15_n_rad = value;
            else
                $fatal(1, "megring_model: unknown parameter %s in %s", name, path);
        end
        $fclose(file);
        check_rail_table(path);
    endtask

    initial begin
        string path;
        if ($value$plusargs("megring_params=%s", path))
            load_parameters(path);
        void'($value$plusargs("megring_seed=%d", seed));
        // rst_n may start low with no event to wake the reset block
        if (rst_n !== 1'b1)
            park();
    end

    // INPUT NOISE
    // White noise is drawn once a clock and held, so its variance is S / (2 T).
    // 1/f noise is a sum of first-order processes at poles spaced by a ratio r,
    // each with variance flicker_v2 ln(r), which sums to flicker_v2 / f between
    // the outer poles.
    task automatic update_noise(input real period_s);
        real pole_hz, pull;
        vd_noise = $sqrt(white_v2_hz / (2.0 * period_s)) * gaussian();
        for (int pole = 0; pole < FLICKER_POLES; pole++) begin
            pole_hz = 10.0 * $exp(POLE_SPACING * pole);
            pull = $exp(-2.0 * 3.14159265358979 * pole_hz * period_s);
            flicker[pole] = pull * flicker[pole]
                          + $sqrt((1.0 - pull * pull) * flicker_v2 * POLE_SPACING) * gaussian();
            vd_noise += flicker[pole];
        end
    endtask

    // RING PHASES
    // Both rings are integrated over each half period by the trapezoid rule,
    // with the input sampled at both clock edges.
    task automatic advance(input real now_s);
        real vd, freq_p, freq_n, step_s;
        vd = vin - vref + vd_noise;
        freq_p = ring_p_hz(vd);
        freq_n = ring_n_hz(vd);
        step_s = now_s - last_time_s;
        phase_p += STATES * 0.5 * (last_freq_p + freq_p) * step_s;
        phase_n += STATES * 0.5 * (last_freq_n + freq_n) * step_s;
        phase_p += STATES * pull_hz(sampled_phase_p, pull1_p_hz, pull1_p_rad, pull15_p_hz, pull15_p_rad) * step_s;
        phase_n += STATES * pull_hz(sampled_phase_n, pull1_n_hz, pull1_n_rad, pull15_n_hz, pull15_n_rad) * step_s;
        last_time_s = now_s;
        last_freq_p = freq_p;
        last_freq_n = freq_n;
    endtask

    // RESET
    // The rings park at park_phase, and the counters and samplers clear. The
    // 1/f processes restart from their stationary spread, because device
    // noise does not stop under reset.
    task automatic park();
        running = 1'b0;
        phase_p = park_phase;
        phase_n = park_phase;
        vd_noise = 0.0;
        qp <= '0;
        qn <= '0;
        ap <= '0;
        bp <= '0;
        an <= '0;
        bn <= '0;
    endtask

    // A park_phase set under reset takes effect here
    task automatic start_rings();
        running = 1'b1;
        phase_p = park_phase;
        phase_n = park_phase;
        last_time_s = $realtime * 1e-9;
        last_freq_p = ring_p_hz(vin - vref);
        last_freq_n = ring_n_hz(vin - vref);
        for (int pole = 0; pole < FLICKER_POLES; pole++)
            flicker[pole] = $sqrt(flicker_v2 * POLE_SPACING) * gaussian();
    endtask

    always @(rst_n)
        if (rst_n !== 1'b1)
            park();
        else
            start_rings();

    always @(negedge clk)
        if (running)
            advance($realtime * 1e-9);

    // SAMPLERS
    // Jitter is added once a clock. Over a period T a ring's timing error
    // grows by kappa2 T, or 30 f sqrt(kappa2 T) states.
    real period_s, last_edge_s = 0.0;

    always @(posedge clk) begin
        period_s = $realtime * 1e-9 - last_edge_s;
        last_edge_s = $realtime * 1e-9;
        if (running) begin
            advance(last_edge_s);
            phase_p += STATES * last_freq_p * $sqrt(kappa2_p_s * period_s) * gaussian();
            phase_n += STATES * last_freq_n * $sqrt(kappa2_n_s * period_s) * gaussian();
            sampled_phase_p = phase_p;
            sampled_phase_n = phase_n;
            qp <= #(CLOCK_TO_Q) taps_of(phase_p);
            qn <= #(CLOCK_TO_Q) taps_of(phase_n);
            ap <= #(CLOCK_TO_Q) counter_a_of(phase_p);
            bp <= #(CLOCK_TO_Q) counter_b_of(phase_p);
            an <= #(CLOCK_TO_Q) counter_a_of(phase_n);
            bn <= #(CLOCK_TO_Q) counter_b_of(phase_n);
            update_noise(period_s);
        end
    end

endmodule
