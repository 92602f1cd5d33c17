* ============================================================================
* pisfe_pixel.spice    channel and leakage-tracking discriminator
* ============================================================================

.subckt pisfe_pixel IN OUT HIT IBCSA IFB IBSH IBBUF ITHR IBDISC VDD VSS VDDD VSSD

xchannel IN OUT IBCSA IFB IBSH IBBUF VDD VSS          pisfe_channel
xdisc    OUT HIT ITHR IBDISC VDD VSS VDDD VSSD        pisfe_disc

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

* HIT routed past the input under the electrode
CWHITIN HIT IN 0.03f

.ends pisfe_pixel
