import sys; print("post ran")
