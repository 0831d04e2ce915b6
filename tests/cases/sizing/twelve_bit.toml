# Test case: stage 1 of a 12-bit converter at 5 MS/s, which the sizer must size or refuse with a record.

stage = 1                   # position in the pipeline
limits = "tests/cases/sizing/twelve_bit.limits.toml"

[converter]
bits = 12
full_scale_vpp = 2.0        # V, differential
vref_v = 1.0                # V, VREFP - VREFN
vcm_v = 1.5                 # V, output common mode and DAC zero level
sample_rate_hz = 5e6

# Input-referred and differential, with the switches' sample, the OTA's phi1
# sample and its phi2 hold noise, at the hottest corner of the limits file.
[noise]
target_uv = 55              # uV rms, below the 60 uV row
mim_corner = "low"          # kit MIM corner at which the target must hold

# Planning inputs. The sizer replaces the first four with figures of its own devices.
[planning]
cp_pf = 0.3                 # pF per side, rest of the summing node: input pair, unity-gain switches, wiring
noise_excess = 2.0          # OTA noise excess factor n
hold_noise_kt = 6.0         # phi2 hold noise of the OTA at the output, differential, in kT/(beta Ceff)
noise_bandwidth_excess = 0.15  # fraction of extra noise bandwidth of the phi2 loop at 60 deg of margin
ota_output_pf = 0.15        # pF per side, OTA output capacitance
cmfb_pf = 0.1               # pF per side, CMFB capacitors on each output in phi2
comparator_input_ff = 15    # fF, each comparator of the next stage's sub-ADC
comparators = 2
wiring_ff = 50              # fF per side, output wiring to the next stage

# Square MIM units, in a common centroid of four capacitors with a dummy ring
[array]
unit_side_max_um = 10.0     # um, the fewest units whose side stays below this
unit_side_step_um = 0.05    # um, steps of the unit side

# The sizer's own targets: the offset sigma for the 6 mV 3-sigma row, the
# headroom of sources and sinks at ss and 85 C, the least damping of any
# closed-loop pole of the half circuit in either phase, and the residue error
# split into its three shares
[sizing]
offset_sigma_mv = 1.5
headroom_v = 0.15
loop_damping = 0.5          # about 52 deg of margin for a pair of poles
phi1_sample_lsb = 0.05
phi2_static_lsb = 0.15
phi2_settling_lsb = 0.30
cm_step_mv = 10             # output common mode moved by the CMFB switches' charge, each phase
cm_level_mv = 20            # output common mode from VCM at the end of each phase, as the benches judge it
trials = 600                # trials of the study, each a design, about 2 minutes on one core
seed = 1

# Clock edges as fractions of the sampling period (46, 49 and 96.5 ns at 10 MS/s)
[clock]
phi1e_fall = 0.46
phi2_rise = 0.49
read = 0.965
