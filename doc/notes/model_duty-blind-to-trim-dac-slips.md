# model_duty: a trim DAC slip can't fail the model's duty row

Seen: the trim DAC fault (the LSB element drawn with two unit fingers) was applied to a scratch
copy and the model bench run on it at tt_27C_1v20 with two mismatch samples. The row stayed met:
duty_err_pp 0.208 and 0.117 (codes 64 and 58, residual offsets +0.080 and +0.077 mV on
transistors, transistor duty 49.27 and 49.38 %, model 49.48 and 49.50 %). The chain's nominal
gain there was 46.21 dB and the mean step 0.1882 mV, against 46.69 dB and 0.1867 mV without
the fault.

Cause: the comparison is built so that two dies are never compared. The untrimmed offset that
the model takes is derived from the transistors' own residual offset, their found code and the
mean step, so the model's residual at that code equals the transistors' by construction,
whatever the DAC's steps are. A slip in the DAC moves the found code and the residual of the
transistors, and the model follows both. Only the chain's dynamics and the slicer are left to
differ, and a DAC slip touches neither.

Fix: none in the bench; making the row sensitive to the DAC would mean comparing the model's
own search with the transistors', which two mismatch draws make a coin toss (0.6-1.6 pp a code
at 5 mV). The trim DAC fault stays with the trim_step row, and the model's own search code is
printed beside the transistors' (code_model, code_diff) for the reader.

Later fix: the model's parameters are a bench of their own (model_params, `python3
benches/model.py parameters`), the same nominal block runs that the model bench makes, with the
project's rows at the specification's limits on them (model_gain at least 40 dB,
model_bandwidth at least 25 MHz, model_step at most 0.25 mV, every corner). A DAC slip that
moves the model's step past its limit now fails a figure of the model: the reference drawn with
half its fingers (tests/faults/trim_dac-reference-half-fingers.patch) gives a model step of
0.345 mV at ff_0C_1v32, the corner of the smallest step (`signoff sim signoff/siatrim.toml
model_params --corner ff_0C_1v32` with the patch applied). The LSB fault stays
with trim_step.
