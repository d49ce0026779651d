"""The sram16x16 macro: sizing, cell generators and floorplan."""
