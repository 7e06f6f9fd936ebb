# ============================================================================
# cal_cases.toml : cases of the calibration logic bench
# ============================================================================
# Expected codes and flags are the model's own search on the same channel.
# The feedback resistors are those measured on the chain bench's replica.

seed = 1

[corner.tt]
vdd  = 1.8
temp = 27.0
rf   = 201.2e3

[corner.ss_cold]
vdd  = 1.62
temp = -40.0
rf   = 219.1e3

[corner.ff_hot]
vdd  = 1.98
temp = 85.0
rf   = 180.1e3

# ----------------------------------------------------------------------------
# Reset with every input unknown
# ----------------------------------------------------------------------------

[[case]]
name = "reset_unknown_inputs"
kind = "reset"

# ----------------------------------------------------------------------------
# Pedestals across the span and beyond each end
# ----------------------------------------------------------------------------
# The beyond cases lie outside the span of the transistors and of the
# model's nominal DAC curve (117 nA at tt, 84 nA at ss_cold, 156 nA at
# ff_hot).

[[case]]
name        = "tt_0"
kind        = "search"
corner      = "tt"
pedestal_na = 0

[[case]]
name        = "tt_plus_40"
kind        = "search"
corner      = "tt"
pedestal_na = 40

[[case]]
name        = "tt_minus_40"
kind        = "search"
corner      = "tt"
pedestal_na = -40

[[case]]
name        = "tt_plus_75"
kind        = "search"
corner      = "tt"
pedestal_na = 75

[[case]]
name        = "tt_minus_75"
kind        = "search"
corner      = "tt"
pedestal_na = -75

[[case]]
name        = "tt_beyond_high"
kind        = "search"
corner      = "tt"
pedestal_na = 125
covers      = "beyond_high"

[[case]]
name        = "tt_beyond_low"
kind        = "search"
corner      = "tt"
pedestal_na = -125
covers      = "beyond_low"

[[case]]
name        = "ss_cold_0"
kind        = "search"
corner      = "ss_cold"
pedestal_na = 0

[[case]]
name        = "ss_cold_plus_40"
kind        = "search"
corner      = "ss_cold"
pedestal_na = 40

[[case]]
name        = "ss_cold_minus_40"
kind        = "search"
corner      = "ss_cold"
pedestal_na = -40

[[case]]
name        = "ss_cold_plus_75"
kind        = "search"
corner      = "ss_cold"
pedestal_na = 75

[[case]]
name        = "ss_cold_minus_75"
kind        = "search"
corner      = "ss_cold"
pedestal_na = -75

[[case]]
name        = "ss_cold_beyond_high"
kind        = "search"
corner      = "ss_cold"
pedestal_na = 100
covers      = "beyond_high"

[[case]]
name        = "ss_cold_beyond_low"
kind        = "search"
corner      = "ss_cold"
pedestal_na = -100
covers      = "beyond_low"

[[case]]
name        = "ff_hot_0"
kind        = "search"
corner      = "ff_hot"
pedestal_na = 0

[[case]]
name        = "ff_hot_plus_40"
kind        = "search"
corner      = "ff_hot"
pedestal_na = 40

[[case]]
name        = "ff_hot_minus_40"
kind        = "search"
corner      = "ff_hot"
pedestal_na = -40

[[case]]
name        = "ff_hot_plus_75"
kind        = "search"
corner      = "ff_hot"
pedestal_na = 75

[[case]]
name        = "ff_hot_minus_75"
kind        = "search"
corner      = "ff_hot"
pedestal_na = -75

[[case]]
name        = "ff_hot_beyond_high"
kind        = "search"
corner      = "ff_hot"
pedestal_na = 165
covers      = "beyond_high"

[[case]]
name        = "ff_hot_beyond_low"
kind        = "search"
corner      = "ff_hot"
pedestal_na = -165
covers      = "beyond_low"

# ----------------------------------------------------------------------------
# Seventh step
# ----------------------------------------------------------------------------
# Every trial is rejected at -96 nA, so code 0 has no count until the
# seventh step.

[[case]]
name        = "ss_cold_minus_96"
kind        = "search"
corner      = "ss_cold"
pedestal_na = -96
covers      = "no_trial_kept"

# A made-up stream gives 516 ones in 1024 clocks at code 20 and 508 at
# code 21, falling 8 a code, so the seventh step ties and keeps code 20.

[[case]]
name   = "tie_at_step_7"
kind   = "search"
stream = { kind = "ramp", code = 20, distance = 4 }
covers = "tie"

# ----------------------------------------------------------------------------
# Stuck streams
# ----------------------------------------------------------------------------

[[case]]
name   = "stuck_at_1"
kind   = "search"
stream = { kind = "stuck", bit = 1 }
covers = "beyond_high"

[[case]]
name   = "stuck_at_0"
kind   = "search"
stream = { kind = "stuck", bit = 0 }
covers = "beyond_low"

# ----------------------------------------------------------------------------
# Edges of the ok band
# ----------------------------------------------------------------------------
# A stream of one density at every code ends at code 63 above one half and
# at code 0 below it. Its final count lies at an edge of the ok band, or one
# count beyond it, with the band taken from the model's schedule.

[[case]]
name   = "band_high_inside"
kind   = "search"
stream = { kind = "band", side = 1, beyond = 0 }
covers = "band_edge"

[[case]]
name   = "band_high_outside"
kind   = "search"
stream = { kind = "band", side = 1, beyond = 1 }
covers = "band_edge"

[[case]]
name   = "band_low_inside"
kind   = "search"
stream = { kind = "band", side = -1, beyond = 0 }
covers = "band_edge"

[[case]]
name   = "band_low_outside"
kind   = "search"
stream = { kind = "band", side = -1, beyond = 1 }
covers = "band_edge"

# ----------------------------------------------------------------------------
# Commands during and after a search
# ----------------------------------------------------------------------------

[[case]]
name        = "load_mid_search"
kind        = "load"
corner      = "tt"
pedestal_na = 40
event_clock = 2500
load_code   = 17

[[case]]
name        = "load_after_done"
kind        = "load"
corner      = "tt"
pedestal_na = 0
event_clock = 12000
load_code   = 45

[[case]]
name        = "cal_again_mid_search"
kind        = "recal"
corner      = "ss_cold"
pedestal_na = -40
event_clock = 5000

[[case]]
name         = "reset_mid_search"
kind         = "reset_mid"
corner       = "ff_hot"
pedestal_na  = 75
event_clock  = 3900
reset_clocks = 10

# ----------------------------------------------------------------------------
# Inputs near a clock edge
# ----------------------------------------------------------------------------
# Each input changes 1 ns before a rising edge, with it, or 1 ns after it.
# cal is held high through a one-clock reset mid-search, and the search
# restarts on the tie stream after the release.

[[case]]
name        = "release_with_cal_high_before_edge"
kind        = "release_cal"
stream      = { kind = "ramp", code = 20, distance = 4 }
event_clock = 3000
offset_ns   = -1.0

[[case]]
name        = "release_with_cal_high_at_edge"
kind        = "release_cal"
stream      = { kind = "ramp", code = 20, distance = 4 }
event_clock = 3000
offset_ns   = 0.0

[[case]]
name        = "release_with_cal_high_after_edge"
kind        = "release_cal"
stream      = { kind = "ramp", code = 20, distance = 4 }
event_clock = 3000
offset_ns   = 1.0

# A finished search at code 20, then cal for a search that ends at code 45,
# with done read after every edge.

[[case]]
name      = "cal_before_edge"
kind      = "cal_edge"
offset_ns = -1.0

[[case]]
name      = "cal_at_edge"
kind      = "cal_edge"
offset_ns = 0.0

[[case]]
name      = "cal_after_edge"
kind      = "cal_edge"
offset_ns = 1.0

# A finished search at code 20, then load of code 45 for two clocks, with
# code_in moved to 7 just after load falls.

[[case]]
name      = "load_before_edge"
kind      = "load_edge"
offset_ns = -1.0

[[case]]
name      = "load_at_edge"
kind      = "load_edge"
offset_ns = 0.0

[[case]]
name      = "load_after_edge"
kind      = "load_edge"
offset_ns = 1.0
