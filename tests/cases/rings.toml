# ------------------------------------------------------------------
# rings.toml    rings required of the planted ring cases
# ------------------------------------------------------------------

ring_closed          = [{ kind = "p+", net = "vss" }]
ring_open            = [{ kind = "p+", net = "vss" }]
ring_device_outside  = [{ kind = "p+", net = "vss" }]
ring_nwell           = [{ kind = "n+", net = "vdd" }]
ring_implant         = [{ kind = "p+", net = "vss" }]
ring_gate_at_edge    = [{ kind = "p+", net = "vss" }]
ring_labelled        = [{ kind = "p+", net = "vss" }]
ring_label_apart     = [{ kind = "p+", net = "vss" }]
ring_on_met2         = [{ kind = "p+", net = "vss" }]
ring_through_channel = [{ kind = "p+", net = "vss" }]
two_rings            = [{ kind = "p+", net = "vss" }, { kind = "n+", net = "vdd" }]
nested               = [{ kind = "n+", net = "vdd" }, { kind = "p+", net = "vss" }]
