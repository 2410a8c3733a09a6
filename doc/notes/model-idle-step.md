# Model hung on an unknown PHI_IDLE

The model chose its step length from PHI_IDLE, 64 clocks in idle and one clock otherwise. Until
ws_ctrl leaves its power-on reset PHI_IDLE is unknown in Icarus, so the ternary gave an unknown
count. The repeat of the step delay then ran zero times, and the integration loop spun at one
instant without letting time move. Every model run hung, with or without an idle.

The step is now long only when PHI_IDLE is exactly 1, so an unknown level gives a one-clock
step.
