"""Writes the dac_* test inputs: ngspice `print` tables, wrdata rows of plate phasors and
printed MIM values, in the formats the dac bench reads, with known answers.
Run from tests/cases: python3 dac_make_cases.py"""
UNITS = [f"xbank.xrow{r}.xu{c}" for r in range(16) for c in range(16)]
RULE = "-" * 120


def print_table(names, rows):
    head = ["                                Constant values",
            "                                constants  Thu Jan  1 00:00:01 UTC 1970", RULE,
            "Index   " + "".join(f"{n:<16}" for n in names), RULE]
    return "\n".join(head + [f"{k}\t" + "".join(f"{x:.15e}\t" for x in row) for k, row in enumerate(rows)]) + "\n"


# codes 0 .. 4, current 100 nA a code above 1 nA
good = [(c, 1e-9 + 100e-9 * c) for c in range(5)]
open("dac_print_good.txt", "w").write(print_table(["code", "idac"], good))
text = print_table(["code", "idac"], good).split("\n")
open("dac_print_short.txt", "w").write("\n".join(text[:-3]) + "\n")             # row 4 lost
open("dac_print_garbled.txt", "w").write("\n".join(text[:6] + ["1\t1.0e+00\tgarbage\t"] + text[7:]) + "\n")
open("dac_print_columns.txt", "w").write(print_table(["code", "imy"], good))

# plates: unit i at 0.9 + 0.001 i + 0.01j; the file lists each complex vector twice
names = " ".join(f"v({u}.bot) v({u}.bot)" for u in UNITS)
row = " ".join(f"{0.9 + 0.001 * i:.15e} {0.01:.15e}" for i in range(len(UNITS)))
open("dac_plates_good.txt", "w").write(f" frequency {names}\n {1e9:.15e} {row}\n")
open("dac_plates_garbled.txt", "w").write(f" frequency {names}\n {1e9:.15e} {row.replace('e-02', 'x-02', 1)}\n")
swapped = names.replace("xrow0.xu0.bot", "xrow0.xu9.bot", 2).replace("xrow0.xu1.bot", "xrow0.xu0.bot", 2)
open("dac_plates_swapped.txt", "w").write(f" frequency {swapped}\n {1e9:.15e} {row}\n")

# MIM values: unit i at 11 fF + 1 aF i
mim = [f"@c.{u}.xc.c1[capacitance] = {11e-15 + 1e-18 * i:.15e}" for i, u in enumerate(UNITS)]
open("dac_mim_good.txt", "w").write("\n".join(mim) + "\n")
open("dac_mim_missing.txt", "w").write("\n".join(mim[:100] + mim[101:]) + "\n")
