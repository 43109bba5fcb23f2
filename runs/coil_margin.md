# Coil pin capacitance margin

The coils of nahant-front sit off the drawn core, and the wiring that reaches them adds capacitance to vss at the core's rfac, deg and drain pins. This record gives the largest extra capacitance to vss that each pin can take while S11 and S21 still meet their rows of signoff/lna.toml at every corner (tt_027C_1v80, ss_105C_1v62, ss_n40C_1v62, ff_n40C_1v98, ss_n40C_1v62_low), with lna_core extracted as the configuration gives it. It is written by `python3 runs/coil_margin.py`, which `make coil-margin` runs.

## 1. Coils

Each coil is the lumped model of circuit/coil.spice, whose series resistance is held at its 2.44 GHz value. The coils and the wiring estimates of circuit/lna.spice, as the bench wrote them into run.sp, are given below. The extra capacitance adds to those estimates.

| Pin | Coil | L (nH) | Wiring in series (nH) | Q at 2.44 GHz | Series R (ohm) | Wiring to vss (fF) |
|---|---|---|---|---|---|---|
| rfac | Lg | 6 | 0 | 8.00 | 11.498 | 20 |
| deg | Ls | 0.41 | 0.04 | 8.00 | 0.786 | 30 |
| drain | Ld | 2 | 0 | 8.00 | 3.833 | 30 |

## 2. Margin

The margin of each pin is given below, with the rows that fail at the first failing value (largest excess first) and any larger value that passes again.

| Pin | Coil | Largest passing (fF) | First failing (fF) | Fails first | Passes again at (fF) | K below 1 from (fF) |
|---|---|---|---|---|---|---|
| rfac | Lg | 128.1 | 129.6 | S11 at ss_n40C_1v62 (-7.972 dB) | none | none |
| deg | Ls | 5812.5 | 5875 | S21 at ss_105C_1v62 (9.965 dB) | none | 3000 (ff_n40C_1v98) |
| drain | Ld | 721.9 | 731.2 | S21 at ss_105C_1v62 (9.999 dB) | none | none |

K is not one of the rows searched, but it is read from every run. At deg, Rollett K falls below 1 (the k_factor row) from 3000 fF at ff_n40C_1v98, inside the range that S11 and S21 allow. The S-parameter margin there does not describe a stable amplifier, and 2000 fF is the largest value swept below it.

### 2.1 rfac (Lg)

The worst figures over the 5 corners are given below for each extra capacitance at rfac. Values off the grid come from the bisection.

| Extra C (fF) | Worst S11 (dB) | Corner | Worst S21 (dB) | Corner | Lowest K | Corner | Rows met |
|---|---|---|---|---|---|---|---|
| 0 | -12.161 | ss_n40C_1v62 | 12.891 | ss_105C_1v62 | 6.72 | ff_n40C_1v98 | yes |
| 10 | -11.721 | ss_n40C_1v62 | 12.824 | ss_105C_1v62 | 6.78 | ff_n40C_1v98 | yes |
| 20 | -11.305 | ss_n40C_1v62 | 12.755 | ss_105C_1v62 | 6.85 | ff_n40C_1v98 | yes |
| 30 | -10.913 | ss_n40C_1v62 | 12.684 | ss_105C_1v62 | 6.92 | ff_n40C_1v98 | yes |
| 50 | -10.190 | ss_n40C_1v62 | 12.538 | ss_105C_1v62 | 7.06 | ff_n40C_1v98 | yes |
| 75 | -9.391 | ss_n40C_1v62 | 12.348 | ss_105C_1v62 | 7.24 | ff_n40C_1v98 | yes |
| 100 | -8.692 | ss_n40C_1v62 | 12.150 | ss_105C_1v62 | 7.42 | ff_n40C_1v98 | yes |
| 125 | -8.077 | ss_n40C_1v62 | 11.945 | ss_105C_1v62 | 7.61 | ff_n40C_1v98 | yes |
| 128.1 | -8.006 | ss_n40C_1v62 | 11.920 | ss_105C_1v62 | 7.64 | ff_n40C_1v98 | yes |
| 129.6 | -7.972 | ss_n40C_1v62 | 11.907 | ss_105C_1v62 | 7.65 | ff_n40C_1v98 | no |
| 131.2 | -7.936 | ss_n40C_1v62 | 11.894 | ss_105C_1v62 | 7.66 | ff_n40C_1v98 | no |
| 137.5 | -7.797 | ss_n40C_1v62 | 11.841 | ss_105C_1v62 | 7.71 | ff_n40C_1v98 | no |
| 150 | -7.534 | ss_n40C_1v62 | 11.736 | ss_105C_1v62 | 7.81 | ff_n40C_1v98 | no |
| 200 | -6.621 | ss_n40C_1v62 | 11.307 | ss_105C_1v62 | 8.23 | ff_n40C_1v98 | no |
| 300 | -5.294 | ss_n40C_1v62 | 10.431 | ss_105C_1v62 | 9.13 | ff_n40C_1v98 | no |
| 500 | -3.759 | ss_n40C_1v62 | 8.727 | ss_105C_1v62 | 11.24 | ff_n40C_1v98 | no |
| 1000 | -2.274 | ss_n40C_1v62 | 5.174 | ss_105C_1v62 | 18.23 | ff_n40C_1v98 | no |

### 2.2 deg (Ls)

The worst figures over the 5 corners are given below for each extra capacitance at deg. Values off the grid come from the bisection.

| Extra C (fF) | Worst S11 (dB) | Corner | Worst S21 (dB) | Corner | Lowest K | Corner | Rows met |
|---|---|---|---|---|---|---|---|
| 0 | -12.161 | ss_n40C_1v62 | 12.891 | ss_105C_1v62 | 6.72 | ff_n40C_1v98 | yes |
| 50 | -12.210 | ss_n40C_1v62 | 12.881 | ss_105C_1v62 | 6.72 | ff_n40C_1v98 | yes |
| 100 | -12.260 | ss_n40C_1v62 | 12.870 | ss_105C_1v62 | 6.73 | ff_n40C_1v98 | yes |
| 200 | -12.363 | ss_n40C_1v62 | 12.848 | ss_105C_1v62 | 6.74 | ff_n40C_1v98 | yes |
| 300 | -12.468 | ss_n40C_1v62 | 12.826 | ss_105C_1v62 | 6.74 | ff_n40C_1v98 | yes |
| 500 | -12.687 | ss_n40C_1v62 | 12.780 | ss_105C_1v62 | 6.76 | ff_n40C_1v98 | yes |
| 1000 | -13.293 | ss_n40C_1v62 | 12.657 | ss_105C_1v62 | 6.78 | ff_n40C_1v98 | yes |
| 2000 | -14.816 | ss_n40C_1v62 | 12.363 | ss_105C_1v62 | 2.17 | ff_n40C_1v98 | yes |
| 3000 | -15.381 | ff_n40C_1v98 | 11.985 | ss_105C_1v62 | 0.18 | ff_n40C_1v98 | yes |
| 4000 | -14.734 | ff_n40C_1v98 | 11.486 | ss_105C_1v62 | -0.68 | tt_027C_1v80 | yes |
| 5000 | -13.090 | ff_n40C_1v98 | 10.801 | ss_105C_1v62 | -1.31 | ss_n40C_1v62 | yes |
| 5500 | -12.013 | ff_n40C_1v98 | 10.357 | ss_105C_1v62 | -1.64 | ss_n40C_1v62 | yes |
| 5750 | -11.436 | ff_n40C_1v98 | 10.102 | ss_105C_1v62 | -1.78 | ss_n40C_1v62 | yes |
| 5812.5 | -11.289 | ff_n40C_1v98 | 10.035 | ss_105C_1v62 | -1.81 | ss_n40C_1v62 | yes |
| 5875 | -11.142 | ff_n40C_1v98 | 9.965 | ss_105C_1v62 | -1.84 | ss_n40C_1v62 | no |
| 6000 | -10.843 | ff_n40C_1v98 | 9.821 | ss_105C_1v62 | -1.91 | ss_n40C_1v62 | no |
| 7500 | -6.765 | ff_n40C_1v98 | 7.354 | ss_105C_1v62 | -2.51 | ss_n40C_1v62 | no |
| 10000 | 0.101 | tt_027C_1v80 | 6.621 | ss_n40C_1v62 | -3.20 | ss_n40C_1v62 | no |
| 20000 | 1.945 | ff_n40C_1v98 | 16.182 | ss_105C_1v62 | -4.97 | ss_n40C_1v62 | no |

### 2.3 drain (Ld)

The worst figures over the 5 corners are given below for each extra capacitance at drain. Values off the grid come from the bisection.

| Extra C (fF) | Worst S11 (dB) | Corner | Worst S21 (dB) | Corner | Lowest K | Corner | Rows met |
|---|---|---|---|---|---|---|---|
| 0 | -12.161 | ss_n40C_1v62 | 12.891 | ss_105C_1v62 | 6.72 | ff_n40C_1v98 | yes |
| 10 | -12.175 | ss_n40C_1v62 | 12.882 | ss_105C_1v62 | 6.72 | ff_n40C_1v98 | yes |
| 20 | -12.188 | ss_n40C_1v62 | 12.872 | ss_105C_1v62 | 6.72 | ff_n40C_1v98 | yes |
| 30 | -12.202 | ss_n40C_1v62 | 12.860 | ss_105C_1v62 | 6.72 | ff_n40C_1v98 | yes |
| 50 | -12.229 | ss_n40C_1v62 | 12.834 | ss_105C_1v62 | 6.72 | ff_n40C_1v98 | yes |
| 75 | -12.263 | ss_n40C_1v62 | 12.793 | ss_105C_1v62 | 6.72 | ff_n40C_1v98 | yes |
| 100 | -12.296 | ss_n40C_1v62 | 12.745 | ss_105C_1v62 | 6.72 | ff_n40C_1v98 | yes |
| 150 | -12.358 | ss_n40C_1v62 | 12.627 | ss_105C_1v62 | 6.72 | ff_n40C_1v98 | yes |
| 200 | -12.416 | ss_n40C_1v62 | 12.482 | ss_105C_1v62 | 6.72 | ff_n40C_1v98 | yes |
| 300 | -12.514 | ss_n40C_1v62 | 12.124 | ss_105C_1v62 | 6.72 | ff_n40C_1v98 | yes |
| 400 | -12.589 | ss_n40C_1v62 | 11.692 | ss_105C_1v62 | 6.72 | ff_n40C_1v98 | yes |
| 500 | -12.642 | ss_n40C_1v62 | 11.210 | ss_105C_1v62 | 6.72 | ff_n40C_1v98 | yes |
| 600 | -12.676 | ss_n40C_1v62 | 10.696 | ss_105C_1v62 | 6.72 | ff_n40C_1v98 | yes |
| 675 | -12.692 | ss_n40C_1v62 | 10.299 | ss_105C_1v62 | 6.72 | ff_n40C_1v98 | yes |
| 712.5 | -12.698 | ss_n40C_1v62 | 10.099 | ss_105C_1v62 | 6.72 | ff_n40C_1v98 | yes |
| 721.9 | -12.699 | ss_n40C_1v62 | 10.049 | ss_105C_1v62 | 6.72 | ff_n40C_1v98 | yes |
| 731.2 | -12.700 | ss_n40C_1v62 | 9.999 | ss_105C_1v62 | 6.72 | ff_n40C_1v98 | no |
| 750 | -12.702 | ss_n40C_1v62 | 9.899 | ss_105C_1v62 | 6.72 | ff_n40C_1v98 | no |
| 1000 | -12.702 | ss_n40C_1v62 | 8.579 | ss_105C_1v62 | 6.72 | ff_n40C_1v98 | no |
| 2000 | -12.586 | ss_n40C_1v62 | 4.193 | ss_105C_1v62 | 6.72 | ff_n40C_1v98 | no |

## 3. Method

The sparam bench is first run once at each corner:

    signoff sim signoff/lna.toml sparam --corner tt_027C_1v80,ss_105C_1v62,ss_n40C_1v62,ff_n40C_1v98,ss_n40C_1v62_low --samples 0 -j 2 --out build/coil_margin/base

Each corner's folder is then copied, one capacitor (for example `cextra_rfac rfac vss 100f`) is placed inside the subcircuit lna of the copy's run.sp, and the copy is run and measured as below, with a .spiceinit holding `set ngbehavior=hsa` in the copy and SIGNOFF_DIR set to it.

    ngspice -b run.sp
    python3 -m rfmeasure.post sparam

A value passes when both rows below are met at every corner.

| Row | Figure | Bound |
|---|---|---|
| s11 | s11_max_db, highest over 2.400 to 2.484 GHz | at most -8 dB |
| s21 | s21_db at 2.44 GHz | at least 10 dB |

Each pin is stepped over the fixed grid below. Then 4 bisection steps, rounded to 0.1 fF, are taken between the last value that passes and the first that fails. The margin is the last value that passes below the first failure, because the wiring capacitance is known only roughly and every value under the margin must work. A value that passes again above a failure is listed but not counted.

| Pin | Grid (fF) |
|---|---|
| rfac | 0, 10, 20, 30, 50, 75, 100, 125, 150, 200, 300, 500, 1000 |
| deg | 0, 50, 100, 200, 300, 500, 1000, 2000, 3000, 4000, 5000, 6000, 7500, 10000, 20000 |
| drain | 0, 10, 20, 30, 50, 75, 100, 150, 200, 300, 400, 500, 600, 750, 1000, 2000 |

The copies with no extra capacitor give the following figures against signoff's own run of each corner, and the run stops if they differ by more than 0.001 dB.

| Corner | s21_db, signoff | s21_db, copy | s11_max_db, signoff | s11_max_db, copy |
|---|---|---|---|---|
| tt_027C_1v80 | 14.0864 | 14.0864 | -12.8147 | -12.8147 |
| ss_105C_1v62 | 12.8912 | 12.8912 | -12.2941 | -12.2941 |
| ss_n40C_1v62 | 13.0366 | 13.0366 | -12.1606 | -12.1606 |
| ff_n40C_1v98 | 14.9776 | 14.9776 | -13.4588 | -13.4588 |
| ss_n40C_1v62_low | 14.3062 | 14.3062 | -13.4436 | -13.4436 |

Beyond signoff's own run, the search made 270 ngspice runs, at most 2 at once. The whole run took 14.1 min of wall time and 27.5 min of CPU time. The sources were those of commit 448ea47, with local changes in rfmeasure/common.py, rfmeasure/model_bench.py, rfmeasure/post.py.
