# mlsa_af_dummy layout

# Draw the dummy word's active-feedback amplifier with its narrow output inverter
glomatch::mlsa::dummy mlsa_af_dummy -dir $folder
