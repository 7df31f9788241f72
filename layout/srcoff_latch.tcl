# srcoff_latch layout

# Draw the source shut-off latch of the MLSA column
glomatch::srcoff_latch srcoff_latch -dir $folder
