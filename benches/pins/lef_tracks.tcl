# tracks at the technology LEF pitch of each layer
make_tracks
