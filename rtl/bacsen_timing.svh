// typed out by scripts/model_timing.py from signoff sim signoff/bacsen.toml model at tt, ss, ff, sf and fs on commit 2fc5b53; run `make model_timing`, do not edit
// stage delays in ns, current in A, capacitance in F, differentials in V

function automatic bit load_corner(input string corner);
    load_corner = 1'b1;
    if (corner == "tt") begin
        t_clk_acc = 0.26183;
        t_settle = 0.5388;
        t_en_wl = 0.29008;
        t_wl_sae = 0.22315;
        i_read = 9.81456e-05;
        c_bitline = 3.19317e-14;
        dv_sense = 0.795373;
        t_sense_rise = 0.50877;
        t_sense_fall = 0.42939;
        tau_sense = 0.000861927;
        dv_min = 0.072;
        t_write = 0.30697;
        t_setup = 0.155;
        t_hold = 0.543;
    end
    else if (corner == "ss") begin
        t_clk_acc = 0.41002;
        t_settle = 0.801;
        t_en_wl = 0.41528;
        t_wl_sae = 0.31812;
        i_read = 5.10701e-05;
        c_bitline = 3.26802e-14;
        dv_sense = 0.57897;
        t_sense_rise = 0.777079;
        t_sense_fall = 0.66417;
        tau_sense = 0.00155054;
        dv_min = 0.072;
        t_write = 0.46299;
        t_setup = 1.196;
        t_hold = 0.686;
    end
    else if (corner == "ff") begin
        t_clk_acc = 0.19325;
        t_settle = 0.3834;
        t_en_wl = 0.20433;
        t_wl_sae = 0.17797;
        i_read = 0.000168138;
        c_bitline = 3.13745e-14;
        dv_sense = 1.07211;
        t_sense_rise = 0.349491;
        t_sense_fall = 0.289939;
        tau_sense = 0.000810884;
        dv_min = 0.072;
        t_write = 0.19679;
        t_setup = 0.025;
        t_hold = 0.831;
    end
    else if (corner == "sf") begin
        t_clk_acc = 0.30291;
        t_settle = 0.67635;
        t_en_wl = 0.34265;
        t_wl_sae = 0.26773;
        i_read = 7.98652e-05;
        c_bitline = 3.16308e-14;
        dv_sense = 0.775686;
        t_sense_rise = 0.63749;
        t_sense_fall = 0.53885;
        tau_sense = 0.000541805;
        dv_min = 0.072;
        t_write = 0.36409;
        t_setup = 1.196;
        t_hold = 0.686;
    end
    else if (corner == "fs") begin
        t_clk_acc = 0.32081;
        t_settle = 0.63994;
        t_en_wl = 0.36019;
        t_wl_sae = 0.24361;
        i_read = 6.53459e-05;
        c_bitline = 3.18083e-14;
        dv_sense = 0.579457;
        t_sense_rise = 0.637669;
        t_sense_fall = 0.54288;
        tau_sense = 0.00161495;
        dv_min = 0.072;
        t_write = 0.40304;
        t_setup = 1.196;
        t_hold = 0.686;
    end
    else load_corner = 1'b0;
endfunction
