// tb_rv_model: drives rv_model through rv_dwa from a code file; +params=FILE +codes=FILE +cnoise=FILE +out=FILE.
`timescale 1ns / 1ps
module tb_rv_model;
    localparam int RESET_PERIODS = 4;

    logic        clk = 1'b0;
    logic        rst = 1'b1;
    logic [3:0]  code = 4'd0;
    logic [13:0] sel, sel_cur, sel_next;

    rv_dwa u_dwa (.clk(clk), .rst(rst), .code(code), .sel(sel));
    rv_model u_model ();

    string params_path, codes_path, cnoise_path, out_path;
    integer fp, fc, fn, fo, r, n, k, k_cur, lineno, got_code;
    real cn;
    string line;
    real half;

    // parameter file: one `name value` a line, in this order
    task automatic get_real(input string want, output real v);
        string name;
        r = $fscanf(fp, "%s %f\n", name, v);
        if (r != 2) $fatal(1, "rv_model: %s: cannot read %s", params_path, want);
        if (name != want) $fatal(1, "rv_model: %s: expected %s, found %s", params_path, want, name);
        $fwrite(fo, "# param %s %.17e\n", want, v);
    endtask

    task automatic get_int(input string want, output logic [63:0] v);
        string name;
        r = $fscanf(fp, "%s %d\n", name, v);
        if (r != 2) $fatal(1, "rv_model: %s: cannot read %s", params_path, want);
        if (name != want) $fatal(1, "rv_model: %s: expected %s, found %s", params_path, want, name);
        $fwrite(fo, "# param %s %0d\n", want, v);
    endtask

    task automatic load_params();
        logic [63:0] iv;
        real rv;
        fp = $fopen(params_path, "r");
        if (fp == 0) $fatal(1, "rv_model: cannot open %s", params_path);
        get_real("temp_c", u_model.temp_c);
        get_real("fs_hz", u_model.fs_hz);
        get_real("vrefp", u_model.vrefp);
        get_real("vrefn", u_model.vrefn);
        get_real("vcmi", u_model.vcmi);
        for (int i = 0; i < u_model.NU; i++) begin get_real("cu_f", rv); u_model.cu_f[i] = rv; end
        get_real("ch_f", u_model.ch_f);
        get_real("cb_f", u_model.cb_f);
        get_real("q_sw_c", u_model.q_sw_c);
        get_real("q_rise_c", u_model.q_rise_c);
        get_real("q_fall_c", u_model.q_fall_c);
        get_int("n_xdc", iv);
        u_model.n_xdc = iv;
        if (u_model.n_xdc < 2 || u_model.n_xdc > u_model.NT) $fatal(1, "rv_model: n_xdc %0d out of 2..%0d", u_model.n_xdc, u_model.NT);
        for (int i = 0; i < u_model.n_xdc; i++) begin get_real("xdc_out_v", rv); u_model.xdc_out_v[i] = rv; end
        for (int i = 0; i < u_model.n_xdc; i++) begin get_real("xdc_x_v", rv); u_model.xdc_x_v[i] = rv; end
        get_real("gbw_hz", u_model.gbw_hz);
        get_real("beta", u_model.beta);
        get_real("sr_pos_v_s", u_model.sr_pos_v_s);
        get_real("sr_neg_v_s", u_model.sr_neg_v_s);
        get_int("n_ron", iv);
        u_model.n_ron = iv;
        if (u_model.n_ron < 1 || u_model.n_ron > u_model.NT) $fatal(1, "rv_model: n_ron %0d out of 1..%0d", u_model.n_ron, u_model.NT);
        for (int i = 0; i < u_model.n_ron; i++) begin get_real("ron_out_v", rv); u_model.ron_out_v[i] = rv; end
        for (int i = 0; i < u_model.n_ron; i++) begin get_real("ron_ohm", rv); u_model.ron_ohm[i] = rv; end
        get_int("n_qx", iv);
        u_model.n_qx = iv;
        if (u_model.n_qx < 1 || u_model.n_qx > u_model.NT) $fatal(1, "rv_model: n_qx %0d out of 1..%0d", u_model.n_qx, u_model.NT);
        for (int i = 0; i < u_model.n_qx; i++) begin get_real("qx_out_v", rv); u_model.qx_out_v[i] = rv; end
        for (int i = 0; i < u_model.n_qx; i++) begin get_real("qx_c", rv); u_model.qx_c[i] = rv; end
        get_real("c_ron_f", u_model.c_ron_f);
        get_real("t_settle_s", u_model.t_settle_s);
        get_real("v2_ch_opamp", u_model.v2_ch_opamp);
        get_real("rcf_r_ohm", u_model.rcf_r_ohm);
        get_real("rcf_c_f", u_model.rcf_c_f);
        get_real("cload_f", u_model.cload_f);
        get_int("noise", iv);
        u_model.noise = iv;
        get_int("noise_seed", u_model.noise_seed);
        r = $fscanf(fp, "%s", line);
        if (r != -1) $fatal(1, "rv_model: %s: unexpected text after noise_seed", params_path);
        $fclose(fp);
    endtask

    // next code from the code file: skips blank and '#' lines; ok = 0 at the end of the file
    task next_code(output int ok, output int c);
        string s;
        int got;
        ok = 0;
        c = 0;
        while (!ok && !$feof(fc)) begin
            s = "";
            got = $fgets(s, fc);
            if (got != 0) begin
                lineno++;
                if (!(s.len() == 0 || s[0] == "#" || s[0] == "\n" || s[0] == "\r")) begin
                    if ($sscanf(s, "%d", c) != 1) $fatal(1, "rv_model: %s line %0d: not a code: %s", codes_path, lineno, s);
                    if (c < 0 || c > 14) $fatal(1, "rv_model: %s line %0d: code %0d outside 0..14", codes_path, lineno, c);
                    ok = 1;
                end
            end
        end
    endtask

    // one clock period with code c: the DWA's word after the rising edge
    task automatic clock_code(input int c, output logic [13:0] s);
        code = c[3:0];
        #(half) clk = 1'b1;
        #1;
        s = sel;
        #(half - 1.0) clk = 1'b0;
    endtask

    initial begin
        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "rv_model: no +params=FILE");
        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "rv_model: no +codes=FILE");
        if (!$value$plusargs("cnoise=%s", cnoise_path)) $fatal(1, "rv_model: no +cnoise=FILE");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "rv_model: no +out=FILE");
        fo = $fopen(out_path, "w");
        if (fo == 0) $fatal(1, "rv_model: cannot write %s", out_path);
        $fwrite(fo, "# rv_model (model/tb_rv_model.sv): n code OUT AOUT, one line a period\n");
        load_params();
        u_model.derive();
        fc = $fopen(codes_path, "r");
        if (fc == 0) $fatal(1, "rv_model: cannot open %s", codes_path);
        fn = $fopen(cnoise_path, "r");
        if (fn == 0) $fatal(1, "rv_model: cannot open %s", cnoise_path);
        lineno = 0;
        half = 0.5e9 / u_model.fs_hz;
        // reset: 4 rising edges with rst high clear the pointer; phases low, S_RST joins X to OUT
        repeat (RESET_PERIODS) begin
            #(half) clk = 1'b1;
            #(half) clk = 1'b0;
        end
        rst = 1'b0;
        u_model.reset_state();
        n = 0;
        // one code ahead: the DWA's next word is known when a period's transfer is computed
        next_code(got_code, k);
        if (got_code) clock_code(k, sel_cur);
        while (got_code) begin
            k_cur = k;
            next_code(got_code, k);
            if (got_code) clock_code(k, sel_next);
            else          sel_next = sel_cur;
            // the continuous noise at AOUT: one value a period
            if ($fscanf(fn, "%f\n", cn) != 1) $fatal(1, "rv_model: %s: no value for period %0d", cnoise_path, n);
            u_model.step(sel_cur, sel_next, cn);
            $fwrite(fo, "%0d %0d %.9e %.9e\n", n, k_cur, u_model.out, u_model.aout_n);
            n++;
            sel_cur = sel_next;
        end
        if (n == 0) $fatal(1, "rv_model: %s holds no code", codes_path);
        $fwrite(fo, "# done %0d periods\n", n);
        $fclose(fo);
        $fclose(fc);
        $fclose(fn);
        $finish;
    end
endmodule
