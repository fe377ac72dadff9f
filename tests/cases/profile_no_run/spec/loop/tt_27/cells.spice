* potentiostat cells written by the views
.end
