* deck that includes a project file
.include corner.spice
.include $ROOT/circuits/divider.sp
.end
