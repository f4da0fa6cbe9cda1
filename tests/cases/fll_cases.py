"""Write the synthetic f(code) tables of the frequency-lock search bench"""

from pathlib import Path

HERE = Path(__file__).resolve().parent


def write(name, title, frequencies):
    lines = [f"# {title}"]
    lines += [f"{code} {frequency:.6e}" for code, frequency in enumerate(frequencies)]
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}")


def main():
    # Run fast at every code
    write("fll_code_0.txt",
          "synthetic: 4.06 MHz at code 0 rising 2.2% a code, every count above 512, best code 0",
          [4.06e6 * 1.022 ** code for code in range(32)])

    # Run slow at every code
    write("fll_code_31.txt",
          "synthetic: 3.96 MHz at code 31 falling 2.2% a code, every count below 512, best code 31",
          [3.96e6 / 1.022 ** (31 - code) for code in range(32)])

    # Put the target nearer the code above the search result
    write("fll_middle.txt",
          "synthetic: monotonic, 2.1% a code, counts 503 at code 18 and 514 at code 19, best code 19",
          [4.016e6 * 1.021 ** (code - 19) for code in range(32)])

    # Shorten the most significant DAC bit by 1.5 steps
    step = 90e3
    at_16 = 510.6 / 128e-6
    write("fll_dip.txt",
          "synthetic: binary DAC of 90 kHz steps whose top bit is 1.5 steps short, "
          "so code 15 runs 45 kHz above code 16; counts 510 at 16, 516 at 15, 522 at 17, best code 16",
          [at_16 + step * (code - 16 - (1.5 if code >= 16 else 0) + 1.5) for code in range(32)])

    # Put the target on the code below the backward step
    at_16 = 506.6 / 128e-6
    write("fll_dip_miss.txt",
          "synthetic, a known miss kept out of the fll bench: the same DAC with counts 506 at 16, "
          "512 at 15 and 518 at 17; best code 15, where the search ends on 16",
          [at_16 + step * (code - 16 - (1.5 if code >= 16 else 0) + 1.5) for code in range(32)])

    # Stop the ring below code 9, as a replica out of range leaves it
    write("fll_stopped.txt",
          "synthetic: no ring below code 9, then 2.1% a code from 3.98 MHz; counts 509 at 9 and 520 at 10, "
          "best code 9, and the search meets the stopped ring at code 8",
          [0.0 if code < 9 else 3.98e6 * 1.021 ** (code - 9) for code in range(32)])

    # Put the target 0.1 step under code 16, two codes above the search result
    at_16 = 513.15 / 128e-6
    write("fll_dip_two_codes.txt",
          "synthetic, a known miss kept out of the fll bench: the DAC of fll_dip with counts 507 at 14, "
          "518 at 15 and 513 at 16; best code 16, where the search ends on 14",
          [at_16 + step * (code - 16 - (1.5 if code >= 16 else 0) + 1.5) for code in range(32)])

    # Stop the ring at every code
    write("fll_dead.txt",
          "synthetic: no ring at any code, so no code is a best code and LOCKED must stay low",
          [0.0] * 32)

    # Stop the ring at codes 24 to 31, as the top of the replica's range leaves it
    write("fll_stopped_high.txt",
          "synthetic: 2.1% a code with counts 500 at 22 and 510 at 23, and no ring at codes 24 to 31; "
          "best code 23, and the search meets the stopped ring at 24 in its bit search and in its last step",
          [0.0 if code > 23 else 510.6 / 128e-6 * 1.021 ** (code - 23) for code in range(32)])


if __name__ == "__main__":
    main()
