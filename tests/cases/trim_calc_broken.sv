// trim_calc stand-in that does not compile
module trim_calc (
