# Control logic registers

The control logic (`noatak_ctrl`) has one synchronous register port on the reference clock. You
write a register by holding `reg_addr` and `reg_wdata` with `reg_write` asserted over one rising
edge. You read a register by setting `reg_addr`, and `reg_rdata` shows its value one rising edge
later. Addresses are word addresses. Unmapped addresses read as zero and ignore writes, and so do
the bits of a register that the table does not list.

## Register map

| address | name | bits | access | reset value | meaning |
|---|---|---|---|---|---|
| 0x00 | CONTROL | 0 | write 1 | 0 | `cal_start`: starts calibration if the loop is locked, and is ignored otherwise. It reads as 0. |
| | | 1 | write 1 | 0 | `bist_start`: counts one monitor window for you. It reads as 0. |
| | | 2 | read/write | 0 | `bist_long`: the window that `bist_start` counts is long (1) or short (0). |
| | | 3 | read/write | 0 | `code_override`: the trim outputs take CAP_OVERRIDE, DELAY_OVERRIDE and DELAY_HIGH instead of the calibration codes. |
| | | 4 | read/write | 1 | `dither_en`: the LFSR dithers the ring. With it clear, `dither[1:0]` is held at 0. Keep it set whenever you write CONTROL (0x11 starts calibration, 0x12 or 0x16 counts a monitor window), because without the dither a ring near a simple ratio to the phase period samples only a few instants and calibration can fail. |
| 0x01 | STATUS | 0 | read | 0 | `lock`: the loop is locked. |
| | | 1 | read | 0 | `cal_busy`: calibration is running. |
| | | 2 | read | 0 | `cal_done`: calibration finished, a confirming window at its final codes read every phase inside the hold, and its codes are in use. |
| | | 3 | read | 0 | `cal_failed`: calibration ran out of passes, a capacitor pair saturated, or the monitor flagged a window. |
| | | 4 | read | 0 | `counts_valid`: the count registers hold a finished window. |
| | | 5 | read | 0 | `bist_busy`: a monitor window is being counted or handed over. |
| | | 6 | read | 0 | `monitor_flagged`: calibration ended failed on a window that the monitor's own checks failed (see below). |
| | | 11:8 | read | 0 | `search_status`: the start-up sequence state (see below). |
| | | 14:12 | read | 0 | `retries`: band steps since the last full band search. |
| 0x02 | SATURATION | 7:0 | read | 0 | `delay_saturated`: buffer k's delay code held at a rail. |
| | | 11:8 | read | 0 | `pair_saturated`: both capacitor codes of pair p (cells p and p+4) at rails. |
| 0x03 | BAND | 3:0 | read | 0 | `band`: the oscillator band in use. |
| | | 5:4 | read | 3 | `icp`: the pump scale from the band. |
| | | 27:16 | read | 0 | `last_count`: tap200 edges in the last counting window of the sequencer. |
| 0x04 | CAP_OVERRIDE | 31:0 | read/write | 0x88888888 | Capacitor codes for the override, cell k at bits 4k+3:4k. |
| 0x05 | DELAY_OVERRIDE | 23:0 | read/write | 0x820820 | Delay codes of buffers 0 to 3 for the override, buffer k at bits 6k+5:6k. |
| 0x06 | DELAY_HIGH | 23:0 | read/write | 0x820820 | Delay codes of buffers 4 to 7 for the override, buffer k at bits 6(k-4)+5:6(k-4). |
| 0x07 | TRIM | 31:0 | read | 0x88888888 | Capacitor codes on `trim[31:0]`. |
| 0x08 | DTRIM | 23:0 | read | 0x820820 | Delay codes on `dtrim[23:0]` (buffers 0 to 3). |
| 0x09 | DTRIM_HIGH | 23:0 | read | 0x820820 | Delay codes on `dtrim[47:24]` (buffers 4 to 7). |
| 0x0A | INVALID_COUNT | 22:0 | read | 0 | Words of the last window with other than two disagreements around the ring. |
| 0x10 + k | HIGH_COUNT k | 22:0 | read | 0 | H(k): samples of the last window with phase k high. |
| 0x18 + k | DIFF_COUNT k | 22:0 | read | 0 | D(k): samples of the last window with phases k and k+1 (mod 8) different. |

Each delay register holds four whole 6-bit codes, so no code is split between two registers.
On the 48-bit `dtrim` bus buffer k takes bits 6k+5:6k, so DTRIM_HIGH shifted left by 24 and
ORed with DTRIM gives the whole bus. The reset values of the override registers put every
capacitor code at 8 and every delay code at 32, the mid codes from which the first calibration
starts. A higher delay code makes both edges of its phase later.

## Start-up status

`search_status` follows the start-up sequence.

| value | state | meaning |
|---|---|---|
| 0 | idle | `enable` is low. The preset is asserted and DIV16 is in reset. |
| 1 | bias | The bias block is starting (100 reference cycles). |
| 2 | search | Band search by tap200 counts, with the preset held. |
| 3 | waiting | The loop is released and lock is awaited, or a count decides which way to step. |
| 4 | locked | Lock is reported. |
| 5 | retry | The band has stepped and the loop is held for 32 cycles before release. |
| 6 | out of range, low | The search ended on band 0 with its count above target. The reference is below what the oscillator reaches. |
| 7 | out of range, high | The search ended on band 15 with its count below target. |
| 8 | search failed | Four retries failed, a retry would leave the bank, neighbouring bands failed on opposite sides with no time-out inside the window, or the kept band failed too. |
| 9 | held | Neighbouring bands failed on opposite sides, and the band that timed out inside the window is kept. Lock is awaited for up to 4000 cycles. |

States 6, 7 and 8 are final. The preset stays asserted and DIV16 stays in reset until you drop
`enable`.

## Counts and calibration

The count registers show the snapshot of the last window, whether calibration or `bist_start`
requested it. Read them only while `counts_valid` is set, because the next window overwrites the
snapshot as it ends. The short window is 2^18 ring samples and the long window is 2^22.

A window steps the rotation `rot[7:0]` through bits 0 to 7 in eight equal parts. The four ring
cycles after each step are not counted, so a window of N samples takes N + 32 ring cycles. Each
sampled word is rotated back before it is counted, so H(k) and D(k) always belong to phase k.
While no window is counted `rot` is zero, and every selector holds its output low.

Eight phases in order always sample as one block of ones and one block of zeros, which makes
exactly two disagreements around the ring. INVALID_COUNT counts the words that break this, as a
dead selector input or sampler does.

Calibration runs only while the loop is locked. It places the four capacitor pairs over short
windows and then each buffer's delay code over long windows. When the delay codes rest (two
passes with no move, or codes that only step back and forth by one), one more long window is read
at the final codes. `cal_done` is set only if that window finds all eight phases within 0.2 degree
of their places. Otherwise the delay codes go on from that window's counts. A calibration that
reaches 40 passes in either step sets `cal_failed`.

Calibration also checks every window before it uses the counts. A window fails where its
invalid words exceed 0.5 % of its samples, or where its D(k) add up to more than 0.5 % of the
samples away from twice the samples. Calibration then ends at once with `cal_failed` and
`monitor_flagged` set and its codes unmoved. The eight parts of the rotation need no check,
because the counters make them equal.

A delay code at a rail holds there and sets its flag in SATURATION. Its phase then keeps the
confirming window from reading inside the hold, so that calibration ends with `cal_failed` and
the flag tells you which buffer ran out of range.

A loss of lock or `enable` low stops calibration at once, keeps its codes and clears `cal_busy`
and `cal_done`. Every `cal_start` begins from the codes that the last calibration left, so a
second start after a change of temperature or supply resumes from there rather than from the mid
codes. With `code_override` set, calibration still runs and keeps its own codes, and they return
to the outputs when you clear the override.

## Reference watchdog

A watchdog on the ring clock resets the loop side of the logic when the reference has been quiet
for 64 ring cycles, so `lock` clears within about 0.8 us at 90 MHz and 1.2 us at 60 MHz, the
slowest ring of the corners. The registers keep their values. When the reference returns, the
start-up sequence begins again from the bias wait if `enable` is still high.
