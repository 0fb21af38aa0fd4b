`timescale 1ns / 1ns

// The comparator bit is named decision, because bit is a SystemVerilog keyword.
module readout_model (
    input  logic       clk,
    input  logic [3:0] coarse,
    input  logic [7:0] fine,
    input  logic       int_rst,
    input  real        cs_static_pf,
    input  real        cs_signal_pf,
    output logic       decision
);

    // supply and references
    real supply = 1.2;
    real mim_scale = 1.0;
    real vcm_fe_ratio = 0.5;
    real vcm_fe_per_pf = 2.0e-3;
    real vctrl_low = 0.15;
    real vctrl_span = 0.30;

    // front end
    real pad_pf = 0.5;
    real cc_unit_pf = 0.4;
    real ca_pf = 1.0;
    real cf_pf = 2.4;
    real fe_gain_error = 0.0;
    real fe_settle_error = 1.0e-3;
    real fe_even_cm_v = 0.5e-3;
    real fe_offset_v = 0.0;
    real fe_clip_v = 0.25;

    // integrators, capacitors as drawn
    real int1_sample_pf = 0.39869;
    real int1_feedback_pf = 0.33316;
    real int1_integrate_pf = 1.99874;
    real int1_gain_db = 55.0;
    real int1_clip_v = 0.25;
    real int2_sample_pf = 0.49977;
    real int2_feedback_pf = 0.08332;
    real int2_integrate_pf = 1.00104;
    real int2_gain_db = 55.0;
    real int2_clip_v = 0.25;

    // comparator
    real comparator_offset_v = 0.0;
    real comparator_hysteresis_v = 0.0;
    real latch_delay_ns = 20.0;

    // White noise, rms per sample where each term enters. The nominal
    // front-end and integrator values spread the in-band budgets at 3 pF
    // (-86, -77 and -88 dBFS at OSR 64) over the whole Nyquist band.
    real noise = 1.0;
    real noise_seed = 1.0;
    // front-end reset kT/C at the differential output, from kT/C, since
    // ngspice has no periodic noise analysis
    real fe_ktc_noise_v = 0.28e-3;
    // ota with cds at the differential output; ngspice has no periodic noise
    // analysis, so this term is an estimate from .noise
    real ota_noise_v = 0.80e-3;
    // sampling kT/C at each integrator's input, from kT/C, since ngspice has
    // no periodic noise analysis
    real int_ktc_noise_v = 0.225e-3;
    // comparator input noise, an estimate, since ngspice has no periodic
    // noise analysis
    real comparator_noise_v = 0.5e-3;

    // per-run coefficients
    real a1, a2, feedback1, feedback2, gain1, gain2, leak1, leak2;
    real input1, input2, reference1, reference2, limit1, limit2, limit_fe;
    real sample1_noise_v, sample2_noise_v, decision_noise_v;
    integer seed;

    // state
    real vcm_fe, vctrl, charge, fe_output;
    real sample1, sample2, integrator1, integrator2;
    logic latched = 1'b0;
    logic ready = 1'b0;

    // Icarus compares strings in if chains only, not as case items
    task automatic set_parameter(input string path, input integer number,
                                 input string name, input real value);
        if (name == "supply")
            supply = value;
        else if (name == "mim_scale")
            mim_scale = value;
        else if (name == "vcm_fe_ratio")
            vcm_fe_ratio = value;
        else if (name == "vcm_fe_per_pf")
            vcm_fe_per_pf = value;
        else if (name == "vctrl_low")
            vctrl_low = value;
        else if (name == "vctrl_span")
            vctrl_span = value;
        else if (name == "pad_pf")
            pad_pf = value;
        else if (name == "cc_unit_pf")
            cc_unit_pf = value;
        else if (name == "ca_pf")
            ca_pf = value;
        else if (name == "cf_pf")
            cf_pf = value;
        else if (name == "fe_gain_error")
            fe_gain_error = value;
        else if (name == "fe_settle_error")
            fe_settle_error = value;
        else if (name == "fe_even_cm_v")
            fe_even_cm_v = value;
        else if (name == "fe_offset_v")
            fe_offset_v = value;
        else if (name == "fe_clip_v")
            fe_clip_v = value;
        else if (name == "int1_sample_pf")
            int1_sample_pf = value;
        else if (name == "int1_feedback_pf")
            int1_feedback_pf = value;
        else if (name == "int1_integrate_pf")
            int1_integrate_pf = value;
        else if (name == "int1_gain_db")
            int1_gain_db = value;
        else if (name == "int1_clip_v")
            int1_clip_v = value;
        else if (name == "int2_sample_pf")
            int2_sample_pf = value;
        else if (name == "int2_feedback_pf")
            int2_feedback_pf = value;
        else if (name == "int2_integrate_pf")
            int2_integrate_pf = value;
        else if (name == "int2_gain_db")
            int2_gain_db = value;
        else if (name == "int2_clip_v")
            int2_clip_v = value;
        else if (name == "comparator_offset_v")
            comparator_offset_v = value;
        else if (name == "comparator_hysteresis_v")
            comparator_hysteresis_v = value;
        else if (name == "latch_delay_ns")
            latch_delay_ns = value;
        else if (name == "noise")
            noise = value;
        else if (name == "noise_seed")
            noise_seed = value;
        else if (name == "fe_ktc_noise_v")
            fe_ktc_noise_v = value;
        else if (name == "ota_noise_v")
            ota_noise_v = value;
        else if (name == "int_ktc_noise_v")
            int_ktc_noise_v = value;
        else if (name == "comparator_noise_v")
            comparator_noise_v = value;
        else
            $fatal(1, "%0s:%0d: unknown model parameter %0s", path, number, name);
    endtask

    // lines of "name value", '#' starting a comment
    task automatic load_parameters(input string path);
        integer file, number, count;
        string line, name, rest;
        real value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "%0s: cannot open the model parameters", path);
        number = 0;
        while ($fgets(line, file) != 0) begin
            number = number + 1;
            while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
                line = line.substr(0, line.len() - 2);
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    if (i == 0)
                        line = "";
                    else
                        line = line.substr(0, i - 1);
                    break;
                end
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count == 2)
                set_parameter(path, number, name, value);
            else if (count > 0)
                $fatal(1, "%0s:%0d: cannot parse the line '%0s'", path, number, line);
        end
        $fclose(file);
    endtask

    // a differential output held within its swing
    function automatic real clip(input real value, input real limit);
        if (value > limit)
            return limit;
        if (value < -limit)
            return -limit;
        return value;
    endfunction

    // with an OTA gain A, a = Cs/Ci and f = Cf/Ci, charge conservation at
    // the OTA input gives y' = (y (1 + 1/A) + a x - f r) / (1 + (1 + a + f)/A)
    task automatic integrator_terms(input real sample_pf, input real feedback_pf,
                                    input real integrate_pf, input real gain_db,
                                    output real input_ratio, output real feedback_ratio,
                                    output real gain, output real leak);
        real inverse;

        inverse = 10.0 ** (-gain_db / 20.0);
        input_ratio = sample_pf / integrate_pf;
        feedback_ratio = feedback_pf / integrate_pf;
        gain = 1.0 / (1.0 + (1.0 + input_ratio + feedback_ratio) * inverse);
        leak = (1.0 + inverse) * gain;
    endtask

    initial begin
        string path;

        if ($value$plusargs("model_params=%s", path))
            load_parameters(path);

        integrator_terms(int1_sample_pf, int1_feedback_pf, int1_integrate_pf, int1_gain_db,
                         a1, feedback1, gain1, leak1);
        integrator_terms(int2_sample_pf, int2_feedback_pf, int2_integrate_pf, int2_gain_db,
                         a2, feedback2, gain2, leak2);
        input1 = gain1 * a1;
        input2 = gain2 * a2;
        reference1 = gain1 * feedback1 * supply;
        reference2 = gain2 * feedback2 * supply;
        limit1 = 2.0 * int1_clip_v;
        limit2 = 2.0 * int2_clip_v;
        limit_fe = 2.0 * fe_clip_v;

        // The three white terms at integrator 1's input are drawn as one.
        // $dist_normal returns an integer, so each draw is in millionths.
        seed = $rtoi(noise_seed);
        sample1_noise_v = noise != 0.0
            ? $sqrt(fe_ktc_noise_v ** 2 + ota_noise_v ** 2 + int_ktc_noise_v ** 2) : 0.0;
        sample2_noise_v = noise != 0.0 ? int_ktc_noise_v : 0.0;
        decision_noise_v = noise != 0.0 ? comparator_noise_v : 0.0;

        sample1 = 0.0;
        sample2 = 0.0;
        integrator1 = 0.0;
        integrator2 = 0.0;
        decision = 1'b0;
        ready = 1'b1;
    end

    // phase 1: comparator latch, integrator 1 integrates, integrator 2 samples
    always @(posedge clk) if (ready) begin
        real threshold;

        threshold = comparator_offset_v + (latched ? -0.5 : 0.5) * comparator_hysteresis_v;
        if (decision_noise_v != 0.0)
            threshold = threshold + decision_noise_v * 1.0e-6 * $dist_normal(seed, 0, 1000000);
        latched = integrator2 > threshold;
        decision <= #(latch_delay_ns) latched;

        // a one connects the p-side feedback plate to vdda and the n side to vssa
        integrator1 = leak1 * integrator1 + input1 * sample1 - (latched ? reference1 : -reference1);
        integrator1 = clip(integrator1, limit1);

        sample2 = integrator1;
        if (sample2_noise_v != 0.0)
            sample2 = sample2 + sample2_noise_v * 1.0e-6 * $dist_normal(seed, 0, 1000000);
    end

    // phase 2: integrator 2 integrates, front end charges C_F, integrator 1 samples it
    always @(negedge clk) if (ready) begin
        real side, residual_pf;

        // int_rst is registered on the rising edge and holds for the whole
        // cycle, so it is read here. Its switches short both integrating
        // capacitors through both phases: integrator 1's phase-1 charge is lost,
        // integrator 2 samples and integrates a zero, and the comparator then
        // decides on zero. Integrator 1's phase-2 sample is kept.
        if (int_rst) begin
            integrator1 = 0.0;
            integrator2 = 0.0;
        end else begin
            integrator2 = leak2 * integrator2 + input2 * sample2 - (latched ? reference2 : -reference2);
            integrator2 = clip(integrator2, limit2);
        end

        // phase 1 holds sense at vssa, selected C_C bottoms at vcm_fe and the
        // C_A bottom at vctrl; phase 2 joins sense to the summing node and
        // steps both bottoms to vdda
        vcm_fe = supply * vcm_fe_ratio + vcm_fe_per_pf * cs_signal_pf;
        vctrl = supply * (vctrl_low + vctrl_span * fine / 255.0);
        charge = (cs_static_pf + cs_signal_pf + pad_pf) * vcm_fe
                 - mim_scale * cc_unit_pf * coarse * (supply - vcm_fe)
                 - mim_scale * ca_pf * (supply - vctrl);

        // outp moves by the charge over C_F and outn by as much the other way
        // about the common mode that the CMFB holds, so a shift of that common
        // mode reaches the difference twice
        side = charge / (mim_scale * cf_pf);
        residual_pf = charge / vcm_fe;
        fe_output = 2.0 * side * (1.0 - fe_gain_error) * (1.0 - fe_settle_error)
                    - 2.0 * fe_even_cm_v * residual_pf * residual_pf + fe_offset_v;
        fe_output = clip(fe_output, limit_fe);

        sample1 = fe_output;
        if (sample1_noise_v != 0.0)
            sample1 = sample1 + sample1_noise_v * 1.0e-6 * $dist_normal(seed, 0, 1000000);
    end

endmodule
