// Real-number model of the si_dsm second-order switched-current delta-sigma modulator.
`timescale 1ns/1ps

module si_dsm_model (
    input  logic clk_gated,
    input  logic bias_en,
    input  logic int_reset,
    input  real  input_ua,
    output logic y,
    output real  state1_ua,
    output real  state2_ua
);

    localparam real A_COPY = 0.5;
    localparam real B_FEEDBACK = 1.0;
    localparam real C_COPY = 1.0;

    // p1 and p2 fall this long after the clock edge that ends them
    localparam real HOLD_DELAY = 1.5;

    // PARAMETER FILE
    localparam int PARAMETER_COUNT = 29;
    string names [0:PARAMETER_COUNT-1] = '{
        "corner", "full_scale_ua",
        "dac1_plus_ua", "dac1_minus_ua", "dac2_plus_ua", "dac2_minus_ua",
        "comparator_offset_ua", "noise_a_ua", "noise_b_ua",
        "error_a_00", "error_a_10", "error_a_01", "error_a_20", "error_a_11",
        "error_a_02", "error_a_30", "error_a_21", "error_a_12", "error_a_03",
        "error_b_00", "error_b_10", "error_b_01", "error_b_20", "error_b_11",
        "error_b_02", "error_b_30", "error_b_21", "error_b_12", "error_b_03"
    };

    string corner;
    real   values [0:PARAMETER_COUNT-1];
    real   full_scale_ua;
    real   dac1_plus_ua, dac1_minus_ua, dac2_plus_ua, dac2_minus_ua;
    real   comparator_offset_ua;
    real   noise_a_ua, noise_b_ua;
    real   error_a_00, error_a_10, error_a_01, error_a_20, error_a_11;
    real   error_a_02, error_a_30, error_a_21, error_a_12, error_a_03;
    real   error_b_00, error_b_10, error_b_01, error_b_20, error_b_11;
    real   error_b_02, error_b_30, error_b_21, error_b_12, error_b_03;

    function automatic int name_index(input string name);
        for (int i = 0; i < PARAMETER_COUNT; i++)
            if (names[i] == name) return i;
        return -1;
    endfunction

    function automatic real value(input string name);
        return values[name_index(name)];
    endfunction

    task automatic read_parameters(input string path);
        int    file, status, index, line_number;
        bit    seen [0:PARAMETER_COUNT-1];
        string line, name, text, extra;
        real   number;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "si_dsm_model: cannot open parameter file '%s'", path);
        foreach (seen[i]) seen[i] = 1'b0;
        line_number = 0;

        while ($fgets(line, file) > 0) begin
            line_number++;
            name = "";
            status = $sscanf(line, "%s %s %s", name, text, extra);
            if (status <= 0 || name.substr(0, 0) == "#") continue;
            if (status != 2)
                $fatal(1, "si_dsm_model: %s line %0d is not a name and a value: %s", path, line_number, line);

            index = name_index(name);
            if (index < 0) $fatal(1, "si_dsm_model: %s line %0d has an unknown name '%s'", path, line_number, name);
            if (seen[index]) $fatal(1, "si_dsm_model: %s line %0d repeats '%s'", path, line_number, name);
            seen[index] = 1'b1;

            if (index == 0) begin
                corner = text;
                continue;
            end
            status = $sscanf(text, "%f%s", number, extra);
            // NaN fails both comparisons, and anything past 1e30 uA is an overflow
            if (status != 1 || !(number > -1.0e30 && number < 1.0e30))
                $fatal(1, "si_dsm_model: %s line %0d has no number for '%s': '%s'", path, line_number, name, text);
            values[index] = number;
        end
        $fclose(file);

        foreach (seen[i])
            if (!seen[i]) $fatal(1, "si_dsm_model: %s has no value for '%s'", path, names[i]);

        full_scale_ua        = value("full_scale_ua");
        dac1_plus_ua         = value("dac1_plus_ua");
        dac1_minus_ua        = value("dac1_minus_ua");
        dac2_plus_ua         = value("dac2_plus_ua");
        dac2_minus_ua        = value("dac2_minus_ua");
        comparator_offset_ua = value("comparator_offset_ua");
        noise_a_ua           = value("noise_a_ua");
        noise_b_ua           = value("noise_b_ua");
        error_a_00           = value("error_a_00");
        error_a_10           = value("error_a_10");
        error_a_01           = value("error_a_01");
        error_a_20           = value("error_a_20");
        error_a_11           = value("error_a_11");
        error_a_02           = value("error_a_02");
        error_a_30           = value("error_a_30");
        error_a_21           = value("error_a_21");
        error_a_12           = value("error_a_12");
        error_a_03           = value("error_a_03");
        error_b_00           = value("error_b_00");
        error_b_10           = value("error_b_10");
        error_b_01           = value("error_b_01");
        error_b_20           = value("error_b_20");
        error_b_11           = value("error_b_11");
        error_b_02           = value("error_b_02");
        error_b_30           = value("error_b_30");
        error_b_21           = value("error_b_21");
        error_b_12           = value("error_b_12");
        error_b_03           = value("error_b_03");

        if (full_scale_ua <= 0.0) $fatal(1, "si_dsm_model: full_scale_ua must be positive");
        if (noise_a_ua < 0.0 || noise_b_ua < 0.0) $fatal(1, "si_dsm_model: a noise rms must not be negative");
    endtask

    // PHASE ERRORS AND NOISE
    // State and input in units of full scale, errors in uA
    function real error_a(input real s, input real u);
        return error_a_00 + error_a_10 * s + error_a_01 * u
             + error_a_20 * s * s + error_a_11 * s * u + error_a_02 * u * u
             + error_a_30 * s * s * s + error_a_21 * s * s * u
             + error_a_12 * s * u * u + error_a_03 * u * u * u;
    endfunction

    function real error_b(input real s, input real u);
        return error_b_00 + error_b_10 * s + error_b_01 * u
             + error_b_20 * s * s + error_b_11 * s * u + error_b_02 * u * u
             + error_b_30 * s * s * s + error_b_21 * s * s * u
             + error_b_12 * s * u * u + error_b_03 * u * u * u;
    endfunction

    integer noise_seed;

    // $dist_normal returns an integer, so it draws in millionths of one rms
    function automatic real normal();
        return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    endfunction

    initial begin
        string path;
        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "si_dsm_model: no +parameters=PATH given");
        if (!$value$plusargs("seed=%d", noise_seed)) noise_seed = 1;
        read_parameters(path);
    end

    // LOOP STATE
    real hold_a1;   // first integrator's A pair, x + v1 + eA
    real hold_a2;   // second integrator's A pair, v2 + a v1
    bit  primed;    // an A phase has been held since the reset

    task automatic clear();
        hold_a1   = 0.0;
        hold_a2   = 0.0;
        state1_ua = 0.0;
        state2_ua = 0.0;
        y         = 1'b0;
        primed    = 1'b0;
    endtask

    initial clear();

    always @(posedge int_reset or negedge bias_en) clear();

    // An unknown bias_en or int_reset, as before the sequencer's first clock, counts as reset.
    function automatic bit running();
        return bias_en === 1'b1 && int_reset === 1'b0;
    endfunction

    // P1 FALLS: A PAIRS HOLD, COMPARATOR LATCHES
    always @(negedge clk_gated) begin
        real x;
        #HOLD_DELAY;
        x = input_ua;
        if (!running()) clear();
        else begin
            hold_a1 = state1_ua + x + error_a(state1_ua / full_scale_ua, x / full_scale_ua) + noise_a_ua * normal();
            hold_a2 = state2_ua + A_COPY * state1_ua;
            y       = C_COPY * state2_ua > comparator_offset_ua;
            primed  = 1'b1;
        end
    end

    // P2 FALLS: B PAIRS HOLD THE NEW STATES
    always @(posedge clk_gated) begin
        real feedback1, feedback2;
        #HOLD_DELAY;
        if (!running()) clear();
        else if (primed) begin
            feedback1 = y ? -dac1_plus_ua : dac1_minus_ua;
            feedback2 = y ? -dac2_plus_ua : dac2_minus_ua;
            state1_ua = hold_a1 + feedback1 + error_b(hold_a1 / full_scale_ua, feedback1 / full_scale_ua) + noise_b_ua * normal();
            state2_ua = hold_a2 + B_FEEDBACK * feedback2;
        end
    end

endmodule
