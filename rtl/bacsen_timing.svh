// typed out by scripts/model_timing.py from signoff sim signoff/bacsen.toml model at tt, ss, ff, sf and fs on commit 5152b93; run `make model_timing`, do not edit
// stage delays in ns, current in A, capacitance in F, differentials in V

function automatic bit load_corner(input string corner);
    load_corner = 1'b1;
    if (corner == "tt") begin
        t_clk_acc = 0.39999;
        t_settle = 0.11445;
        t_en_wl = 0.27111;
        t_wl_sae = 0.20112;
        i_read = 9.55799e-05;
        c_bitline = 3.00379e-14;
        dv_sense = 0.767672;
        t_sense_rise = 0.527021;
        t_sense_fall = 0.447629;
        tau_sense = 0.00107556;
        dv_min = 0.072;
        t_write = 0.30696;
        t_setup = 0.43439;
        t_hold = 0.18119;
    end
    else if (corner == "ss") begin
        t_clk_acc = 0.62669;
        t_settle = 0.16907;
        t_en_wl = 0.3982;
        t_wl_sae = 0.25759;
        i_read = 5.87204e-05;
        c_bitline = 2.95361e-14;
        dv_sense = 0.602159;
        t_sense_rise = 0.78403;
        t_sense_fall = 0.66409;
        tau_sense = 8.69603e-05;
        dv_min = 0.072;
        t_write = 0.52506;
        t_setup = 0.79513;
        t_hold = 0.26268;
    end
    else if (corner == "ff") begin
        t_clk_acc = 0.27475;
        t_settle = 0.08374;
        t_en_wl = 0.19147;
        t_wl_sae = 0.16273;
        i_read = 0.000164674;
        c_bitline = 2.95057e-14;
        dv_sense = 1.07308;
        t_sense_rise = 0.358612;
        t_sense_fall = 0.298848;
        tau_sense = 0.00117999;
        dv_min = 0.072;
        t_write = 0.19685;
        t_setup = 0.29899;
        t_hold = 0.12624;
    end
    else if (corner == "sf") begin
        t_clk_acc = 0.46802;
        t_settle = 0.13795;
        t_en_wl = 0.32079;
        t_wl_sae = 0.24288;
        i_read = 7.79951e-05;
        c_bitline = 2.96218e-14;
        dv_sense = 0.759562;
        t_sense_rise = 0.66078;
        t_sense_fall = 0.56201;
        tau_sense = 0.00034143;
        dv_min = 0.072;
        t_write = 0.3641;
        t_setup = 0.56562;
        t_hold = 0.20625;
    end
    else if (corner == "fs") begin
        t_clk_acc = 0.50448;
        t_settle = 0.13693;
        t_en_wl = 0.3299;
        t_wl_sae = 0.21842;
        i_read = 6.30295e-05;
        c_bitline = 2.9848e-14;
        dv_sense = 0.54777;
        t_sense_rise = 0.66458;
        t_sense_fall = 0.5696;
        tau_sense = 0.000526879;
        dv_min = 0.072;
        t_write = 0.40303;
        t_setup = 0.48931;
        t_hold = 0.22562;
    end
    else load_corner = 1'b0;
endfunction
