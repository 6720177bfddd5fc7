[[point]]
name = "inv_fall"
cell = "case__inv"
related_pin = "A
