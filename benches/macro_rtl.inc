* Macro with the logic as RTL in d_cosim
.include $ROOT/spice/control_buffers.sp
.include $ROOT/spice/time_path.sp
.include $ROOT/spice/sensor_analog.sp
.include $ROOT/spice/logic_cosim.sp
.include $ROOT/spice/begonia_macro.sp
