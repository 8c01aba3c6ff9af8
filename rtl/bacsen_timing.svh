// typed out by scripts/model_timing.py from signoff sim signoff/bacsen.toml model at tt, ss, ff, sf and fs on commit 71b5ed6; run `make model_timing`, do not edit
// stage delays in ns, current in A, capacitance in F, differentials in V

function automatic bit load_corner(input string corner);
    load_corner = 1'b1;
    if (corner == "tt") begin
        t_clk_acc = 0.34507;
        t_settle = 0.54502;
        t_en_wl = 0.2909;
        t_wl_sae = 0.2222;
        i_read = 9.80776e-05;
        c_bitline = 3.19317e-14;
        dv_sense = 0.791677;
        t_sense_rise = 0.50878;
        t_sense_fall = 0.42939;
        tau_sense = 0.000880652;
        dv_min = 0.072;
        t_write = 0.30697;
        t_setup = 0.155;
        t_hold = 0.543;
    end
    else if (corner == "ss") begin
        t_clk_acc = 0.54735;
        t_settle = 0.80944;
        t_en_wl = 0.41646;
        t_wl_sae = 0.31662;
        i_read = 5.10306e-05;
        c_bitline = 3.26802e-14;
        dv_sense = 0.575442;
        t_sense_rise = 0.777089;
        t_sense_fall = 0.66417;
        tau_sense = 0.00156513;
        dv_min = 0.072;
        t_write = 0.46299;
        t_setup = 1.196;
        t_hold = 0.686;
    end
    else if (corner == "ff") begin
        t_clk_acc = 0.25062;
        t_settle = 0.39304;
        t_en_wl = 0.20477;
        t_wl_sae = 0.18035;
        i_read = 0.000168411;
        c_bitline = 3.13745e-14;
        dv_sense = 1.09001;
        t_sense_rise = 0.349161;
        t_sense_fall = 0.289489;
        tau_sense = 0.0009675;
        dv_min = 0.072;
        t_write = 0.19679;
        t_setup = 0.025;
        t_hold = 0.831;
    end
    else if (corner == "sf") begin
        t_clk_acc = 0.39938;
        t_settle = 0.6837;
        t_en_wl = 0.34365;
        t_wl_sae = 0.26674;
        i_read = 7.98237e-05;
        c_bitline = 3.16308e-14;
        dv_sense = 0.771968;
        t_sense_rise = 0.63749;
        t_sense_fall = 0.53885;
        tau_sense = 0.000542178;
        dv_min = 0.072;
        t_write = 0.36409;
        t_setup = 1.196;
        t_hold = 0.686;
    end
    else if (corner == "fs") begin
        t_clk_acc = 0.43257;
        t_settle = 0.64668;
        t_en_wl = 0.36061;
        t_wl_sae = 0.24384;
        i_read = 6.53604e-05;
        c_bitline = 3.18083e-14;
        dv_sense = 0.580005;
        t_sense_rise = 0.637669;
        t_sense_fall = 0.54288;
        tau_sense = 0.00161538;
        dv_min = 0.072;
        t_write = 0.40304;
        t_setup = 1.196;
        t_hold = 0.686;
    end
    else load_corner = 1'b0;
endfunction
