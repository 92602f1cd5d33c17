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

* The photodiode's met5 electrode over the tile: 1.07 pF to a full met2
* shield at 11.34 aF/um2 with its edge, plus CF and CPZ under it
CWPLATE IN VSS 1.1p

.ends pisfe_pixel
