# Offset trim

The hawtrak macro cancels its input-referred offset with a 5-bit offset-binary trim DAC on TRIM0 (LSB) to TRIM4 (MSB). Each bit steers 2^k unit currents one way when set and the other way when clear, so the DAC midpoint lies halfway between codes 15 and 16. The trim procedure finds the code of one part and reports how well that code holds over temperature and supply. The same script is the `trim` command bench of signoff, where one run is one corner or one mismatch sample.

## Measurement

Both macro inputs are tied to VCM through their 500 ohm source resistors, and the macro is clocked at fclk (20 MS/s unless the header sets another value). The offset of a trial is the held differential output v(outp) - v(outn) at the end of the last hold, 1.0 ns before the period ends. Because the macro is a unity-gain sample-and-hold, that value is the offset at its input. A trial runs 4 clock periods by default. When the held value still moves by more than 0.02 mV from the hold one period earlier, the trial is run again with twice the periods, up to 16, because a condition can start from an operating point some periods away from its own (a 4-period trial once read -0.47 mV where 8 periods gave +0.20 mV). A trial that still moves after 16 periods fails the sample. Each progress line gives the change from the hold one period earlier and the periods the trial ran.

## Search

The code is searched at 27 C and 1.8 V at the process corner of the run. Codes 0, 31, 15 and 16 are measured first. The code that brings the offset nearest zero on the straight line through codes 0 and 31 is measured with its two neighbours, and the search moves on to a better neighbour at most 4 times. The measured code with the smallest offset magnitude is kept. That code is then held at four more conditions.

| Condition | Temperature | Supply |
| --- | --- | --- |
| nominal | 27 C | 1.8 V |
| cold | 0 C | 1.8 V |
| hot | 85 C | 1.8 V |
| low supply | 27 C | 1.7 V |
| high supply | 27 C | 1.9 V |

A typical sample needs 10 to 13 transients.

## Figures

Every figure is printed as a `name = number` line at the end of a successful run. Progress lines never contain an equals sign.

| Figure | Meaning |
| --- | --- |
| `trimmed_offset_mv` | Largest offset magnitude of the five conditions with the chosen code |
| `range_mv` | Smaller of abs(off(31) - mid) and abs(off(0) - mid), where mid is the untrimmed offset |
| `code` | Chosen trim code |
| `untrimmed_offset_mv` | Offset at the DAC midpoint, the mean of the offsets at codes 15 and 16 |
| `step_mv` | abs(off(31) - off(0)) / 31 |

## Loading the code

The chosen code is held in the trim register (`rtl/hawtrak_trim.sv`), which drives TRIM0 to TRIM4 of the macro and is written through a serial port.

| Pin | Direction | Function |
| --- | --- | --- |
| SCLK | input | Serial clock, active on its rising edge |
| SDATA | input | Serial data, shifted in while LOAD is low |
| LOAD | input | Copies the shift register to the outputs while high |
| RST_N | input | Asynchronous reset, active low |
| TRIM0 to TRIM4 | output | Trim code to the macro, TRIM0 is the LSB |

You load a code in six SCLK cycles. In the first five, LOAD is low and SDATA carries bit 4 down to bit 0. In the sixth, LOAD is high, and the rising SCLK edge of that cycle copies the shift register to TRIM4 to TRIM0. The outputs change at no other edge, so the offset keeps the previous code while the new one is shifted in. After its figures the procedure prints the sequence of the chosen code, for example

    load sequence for code 17: SDATA 1 0 0 0 1, then LOAD

`trim_procedure.load_frames` returns the same six cycles as (SDATA, LOAD) pairs, and `trim_procedure.write_load_vectors` writes them for a list of codes, one cycle a line as code, SDATA and LOAD. That file is what the logic testbench reads.

| Register | After reset |
| --- | --- |
| TRIM4 to TRIM0 | 10000 (code 16, next to the DAC midpoint) |
| Shift register | 00000 |

You change SDATA and LOAD at the falling SCLK edge. The register is timed in `flow/constraint.sdc` for inputs, the release of RST_N included, that change between 0 ns and 60 ns after a rising edge.

| Parameter | Value |
| --- | --- |
| SCLK frequency | at most 10 MHz |
| SDATA, LOAD and RST_N release after the rising SCLK edge | 0 ns to 60 ns |
| TRIM4 to TRIM0 settled after the LOAD edge | within 80 ns |

The `logic` bench of signoff (`tb/run_logic.py`) loads every code in this way into the register, which drives the macro model, and checks the outputs and the step of the held offset from one code to the next. It prints `failures` and, from a separate reset test with unknown and floating inputs, `reset_unknowns`. You can run it by hand with `make logic`, which writes to `build/logic`.

## Running it

Signoff starts the procedure from the project root as

    python3 trim/hawtrak_trim_search.py

with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. The deck includes the header (models, temperature, seed and parameters of the corner and sample), then the leaf cells, then the top netlist, then its own fixture. The deck `trim.spice` and the full simulator output `trim_ngspice.log` are written to SIGNOFF_DIR. To run it by hand, you set the same three variables yourself.

| Option | Default | Effect |
| --- | --- | --- |
| `--top PATH` | `spice/hawtrak.spice` | Top netlist, relative to the folder the command starts in |
| `--periods N` | 4 | Clock periods a trial, at least 2 |
| `--codes-only` | off | Print only the code of each trial and the final `code` figure |


## Simulator session

Every trial of a sample runs in one ngspice session, loaded through the shared library, so the mismatch draw of the sample stays the same. The trim bits (parameters trim_b0 to trim_b4) and the supply (parameter vdd) are changed with `alterparam` followed by `reset`. The reset re-reads the deck with the same seed, which gives the same mismatch draw, but it also restores the `.temp` of the header. The temperature is therefore set with `option temp` after each reset. The folder the command starts in is added to the ngspice source path, so a netlist can include files by paths relative to the project root, as in the signoff decks.

A sample fails, and the command exits with status 1 and the reason on standard error, when any of the following happens:

- ngspice reports an error or stops the session,
- a transient does not make a new plot or does not reach its stop time,
- the tagged result line of the trial is missing, unreadable or not finite,
- a trial repeats the plot or the exact offset of an earlier trial.

## Tests

`tests/test_trim.py` checks the search on linear and bowed fake DACs, the failure cases, the load frames, and three short ngspice sessions on the stand-in netlist in `tests/cases/trim/`. The stand-in is a static circuit whose offset falls by about 1.6 mV a code and moves with temperature. It is used only by the tests. Run them with

    python3 -m pytest tests/test_trim.py
