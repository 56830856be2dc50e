# sar10 package
