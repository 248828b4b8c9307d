site: [CrivetSite
  width: 0.48
